# lvl_rep: ladder taps are not exact thirds

The first composition of the replica took the ladder taps as exact thirds of lvl0 and
lvl3. A direct operating point of lvl_rep put them 43 to 58 uV higher (scratch direct
runs, tt and ff, schematic): the three res_xhigh_po sit at different voltages over the
substrate, and the kit model's resistance follows that voltage.

Fix: the tables run now holds lvl0 and lvl3 near their levels with every leg off and
records where the taps fall. Composed and direct node voltages agree within 3 uV at
three code sets. The error was a hundredth of a trim step and is kept out of the tables.
