# therm_enc: two-input gates speed up when both inputs move

A two-input gate is faster when both inputs switch together (00 to 11) than when one
does, which gave 55 ps of skew between a and b. Shared always-on head and foot devices
cut it to about 28 ps at tt, 51 ps at ss and 21 ps at ff (scratch serial-path runs,
schematic), still over the 10 ps budget. A different encoder structure is needed and
stays on the pending list.
