# ser2: launch edges against the mux windows

ck_phase's delay runs from 840 ps at ff to 1360 ps at ss, so no fixed choice of ck0
edges kept ser2's outputs changing outside their mux4q windows at every corner.

Fix: ser2 retimes its outputs with a copy of the ck_phase mixer, so they move with the
windows. Setup of the word register is still short at ss (about 200 ps before the first
load edge), and the ss scratch run of the serial path loses one LSB symbol. Delaying the
load clocks by four inverters scrambled the ss output order and was reverted. It stays
on the pending list.
