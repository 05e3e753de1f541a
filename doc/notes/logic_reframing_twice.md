# Logic: re-framing applied the same correction twice

After a marker moved a DQ's framing, the next word read was written partly before the
move and still showed the marker at its old place. The aligner applied the same
correction again and left the DQ off by the marker's place.

Fix: after a move the aligner ignores a marker in the next word it reads, and frames on
the one after.
