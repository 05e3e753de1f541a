# drv_out: poly legs carried no capacitance

The kit's res_generic_po is a pure resistor, so the driver's poly legs loaded the pad
with nothing in simulation. With 1 um wide segment legs the driver held about 3.4 mm of
poly. At the kit's field poly coefficients to substrate (106.13 aF/um2 and 55.27 aF/um
of edge, read from the extraction section of the kit's Magic tech file; the kit's
poly resistor models use the same 1.06e-4 F/m2) that is 732 fF, or 366 fF at the pad
end, against the 150 fF that the architecture's budget allows on the pad side and more
than the pad's own 200 fF.

Fix: the segment legs are 0.45 um wide and the trim legs stay 0.35 um. Each leg now
carries its estimate as two capacitors, half at the pad end and half at the switch end,
scaled by the kit's sw_fox_poly_cap. The pad side holds 123.5 fF at nominal capacitance
and 147 fF at the kit's high capacitance corner, and the switch side the same. Narrow
poly spreads further between ss and ff, so the base legs' poly was shortened by one
code step (pull-up) and two (pull-down) to keep both corners inside the code range.
The switches keep their sizes, so the pre-driver is unchanged. By the generator's sizing,
poly is 73 % of the pull-up base leg, 87 % of the pull-down base leg and 74 % and 88 % of
the code legs.

The 50 ohm codes with three segments on are now 14/13 at tt (50.0 and 50.3 ohm),
26/27 at ss (49.9 and 50.4 ohm) and 5/3 at ff (50.7 and 50.1 ohm), pull-up/pull-down
(scratch DC runs of predrv and drv_out into 50 ohm to VDD / 2, schematic). The 20-80 %
pad edge into the pad and 50 ohm at tt is 37.7 ps rising and 38.7 ps falling, against
30.3 and 28.6 ps without the estimates and 51.0 and 50.6 ps with the estimates on 1 um
legs (scratch transient runs from therm_enc, schematic).
