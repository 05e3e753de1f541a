# ser2: launch edges against the mux windows

ck_phase's delay ran from 840 ps at ff to 1360 ps at ss, so no fixed choice of ck0
edges kept ser2's outputs changing outside their mux4q windows at every corner. ser2
then retimed its outputs with a copy of the ck_phase mixer, which moved with the
windows but left its word register with about 200 ps of setup at ss, and the ss scratch
run of the serial path lost one LSB symbol.

Fix: ser2 takes the p phases themselves. Each q[k] is launched by the phase two slots
after its mux window, so it changes half a period from either edge of the window at
every corner, and the replica is gone. The cell fell from 537 to 212 kit devices.
