# mux4q: the NAND4 merge delayed each slot by its place in the stack

The four window gates drove a NAND4 whose pull-down stack put each slot at a different
depth. A rising output had to charge every internal stack node above the switching
input, so slot 0 at the top was fastest and slot 3 at the bottom slowest. In a scratch
slot-edge bench (phases from pulse sources through 50 ohm poly and a two-inverter
driver, data from PWL sources through poly, MSB and LSB copies loaded by therm_enc,
predrv, drv_out and pad_esd into 50 ohm to VDD / 2, schematic netlists) the rising edges
at tt came 254, 281, 302 and 321 ps after their opening phase, and the falling edges
spread over 25 ps. With the clock lane's tied inputs (LSB copy tied low) the forwarded
clock's periods alternated 952 and 1048 ps at tt, 942.5 and 1057.5 ps at ss, and 957 and
1043 ps at ff.

Four clocked three-high stacks onto one shared node matched the four slots within 0.2 ps
in steady patterns, but single edges still moved by up to 35 ps with the pattern at tt.
At the opening edge, the non-conducting half of the opening slot's stack held charge
left by the slot's previous bit and dumped it onto the shared node. Four stacks also
made that node slow enough to keep part of the previous symbol. Moving the data device
next to the shared node kept the stored charge off it but coupled the data edge of the
slot two windows away into the node, which was worse.

Fix: each slot is an inverter on its data bit followed by two pass gates in series. The
closing gate conducts in the window before and during the slot's own window, and the
opening gate conducts during the slot's window and the one after. The node between them
is driven from the inverter for a whole window before the opening gate turns on, so no
slot carries charge from earlier windows onto the merge node. The merge node drives a
three-inverter output ending in the same 1.5 / 3 um stage. The pass gates' channel
charge depends on the data, which moved the buffered phase edges by 15 ps at ss behind 1
/ 2 um buffers, so the second phase buffer is 2 / 4 um. The opening gates are small to
keep the merge node light, and the inverters and closing gates are strong, since the
merge node's rise set the remaining pattern dependence. The cell has 46 devices instead
of 52, and each phase input still sees one 0.5 / 1 um inverter. Each data input now sees
a 1 / 4 um inverter instead of one NAND3 input (1 / 0.84 um).

The same bench with the new schematic gave the figures below. Spread is the largest
distance of any single edge from the mean of the four slots' means, over every pattern
edge of both copies. Skew compares the MSB and LSB edges that fall in the same window
with the same direction. Delay runs from the opening phase at the mux input to y.

| Corner | Rise spread | Fall spread | MSB to LSB | Clock periods  | Clock high time | Delay rise / fall |
|--------|-------------|-------------|------------|----------------|-----------------|-------------------|
| tt     | 1.1 ps      | 1.2 ps      | 1.5 ps     | 1000 / 1000 ps | 496 ps          | 309 / 305 ps      |
| ss     | 2.6 ps      | 1.9 ps      | 3.0 ps     | 1000 / 1000 ps | 492 ps          | 409 / 400 ps      |
| ff     | 1.1 ps      | 1.3 ps      | 1.6 ps     | 1000 / 1000 ps | 504 ps          | 237 / 242 ps      |

The slots' mean delays differ by at most 0.6 ps. What remains is pattern dependence,
largest after two equal symbols at ss. The clock's high time differs from 500 ps by the
mux's rise and fall delay difference, which changes sign from ss to ff.
