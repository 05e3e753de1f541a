# predrv: overlapping labels joined two trim bits

In the generated pre-driver schematic two 3-input NAND gates overlapped, so a label point
of trim1 bit 2 lay on a pin of trim2 bit 0 and xschem joined the nets. trim2 bit 0 did
nothing.

Fix: the generator now refuses any label point that carries two different nets.
