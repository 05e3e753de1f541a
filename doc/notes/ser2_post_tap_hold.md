# ser2: hold after the post-tap window

With the FFE, each segment word of slot k is read by the main mux in window k and by
the post-tap mux in window k + 1, so ser2's outputs and the segment words must hold
until 300 ps after window k + 1 closes. ser2 launches q[k] on the phase two slots after
its window, so its outputs change 700 to 790 ps after window k closes at tt and the
thermometer words up to 990 ps after, against the 800 to 1200 ps that the two windows
and both margins leave. The tx bench gives 261 ps of hold and 365 ps of setup at ss, and 152 ps of hold and
613 ps of setup at ff.

No launch phase fits every corner. One slot later puts the words' changes past the
next window's setup at ss, since the clock-to-output and the encoder take up to 600 ps
there, while the fast corner needs more than 300 ps of delay after the present launch.
A fit needs a launch edge half a slot later, interpolated from two phases, and a faster
encoder. Not done; the FFE runs with the smaller hold.
