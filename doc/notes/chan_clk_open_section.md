# chan_clk: open section

The first netlist of the clock trace had no first resistor in any section, which left
the line open. A check of the clock trace's delay against the victim's found it.

Fix: the section was corrected. At 1 GHz the clock trace's loss is 3.15 dB against the
victim's 3.25 dB and their phases agree within 0.4 degrees (scratch ac run).
