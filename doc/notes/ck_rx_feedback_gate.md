# ck_rx: feedback pass gate on the output side

The first ck_rx put its 2/2 um feedback pass gate on the inverter's output side. The
PMOS half of that gate was much weaker near VDD than the NMOS half near ground, so the
feedback current differed between the two half-cycles and the receiver showed -34 ps of
duty error at tt.

Fix: the pass gate moved to the coupling-node side, where both halves see mid-rail, and
was sized 4/12 um. The receiver's own duty error is +2.7 ps at tt (delay_line bench
waveforms, schematic).

The pair later rectified at ss and -40 C and was replaced by a single LVT NMOS between
Rf and the replica's bias (see the note "ck_rx: feedback switch rectified at ss and
-40 C").
