# slicer_n: tail device in a failing model bin

At ff, -40 C the kit's nfet_01v8 model fails its BSIM4 parameter check (u0 and pclm
come out negative) for W = 6 um drawn as two fingers, and the run aborts. slicer_n's tail
was drawn that way. A check of every width and finger count used in the cells found no
other case.

Fix: the tail is two devices of 3 um each (mult = 2), the same width and fingers.
