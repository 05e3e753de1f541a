# slicer_p: no headroom for two thresholds at ss and -40 C

At ss, -40 C and 1.71 V the low slicer read its +10 mV input as 0. The StrongARM's
outputs rise from ground through the PMOS regeneration pair, which sits below the input
pair, and regenerate once they reach the NMOS pair's threshold. At -40 C both
thresholds are highest, so the input pair (gate at 0.43 V, 0.2 V of overdrive), the
PMOS pair and the NMOS pair no longer fit under 1.71 V. The tail stayed near 1.5 V, the
regeneration PMOS carried only subthreshold current, and both outputs crept up to 0.55
to 0.9 V within the 500 ps evaluation. The decision started as precharge began, and q
rose as a 0.9 V glitch and fell back (slicer bench at ss, -40 C, schematic, with the
internal nodes written from a scratch copy of its deck).

Fix: both regeneration pairs are LVT, the PMOS pair 4 / 0.35 um (the kit's shortest
LVT PMOS) and the NMOS pair 2.5 / 0.15 um, and the input pair is 16 um against 12 um.
The tail, the output discharge and the latch keep their sizes. The table gives the
low slicer's resolve time for +10 and -10 mV and its kickback on the threshold DAC from
scratch copies of the bench deck at ss, -40 C, and at ff with the crossing's 1.71 V
supply (schematic).

| Change | Resolve, ss -40 C (ps) | Kickback, ff (mV) |
|---|---|---|
| none | misread +10 mV | 0.97 |
| LVT NMOS pair | 540, 591, qb stalls at 0.95 V | |
| and LVT PMOS pair 4 / 0.35 um | 486, 512 | 1.04 |
| and PMOS pair 6 / 0.35 um | 509, 543 | |
| and input pair 16 um (chosen) | 458, 482 | 1.25 |
| and LVT input pair 12 / 0.35 um | 391, 428 | 3.23 |
| and LVT input pair 6 / 0.35 um | 429, 463 | 1.79 |

The LVT input pair was the fastest but its larger gate put 3.80 mV of kickback on the
DAC in the slicer bench at ff, against 2 mV. With the chosen sizes the slicer bench
gives the figures below with deser4 as mended for its word enable (nominal runs,
schematic; the rows judged at ss and ff hold there). The low slicer's aperture moves later at ss and -40 C, so the aperture skew,
an open row, is larger there.

| Corner | Resolve, low (ps) | Kickback, low (mV) | Setup / hold (ps) | Aperture skew (ps) |
|---|---|---|---|---|
| tt | 310.5 | 1.41 | 273.3 / 80.7 | 28.1 |
| ss | 409.6 | 1.33 | 224.3 / 118.0 | 33.9 |
| ff | 237.8 | 1.67 | 311.8 / 51.6 | 31.3 |
| ss, -40 C | 482.3 | 0.80 | 192.4 / 128.6 | 92.2 |

Over 30 fixed-seed mismatch samples the trimmed offset stays within 2.23 mV at ss and
2.61 mV at ff (10 mV held), and the untrimmed sigma is 8.5 and 9.1 mV (slicer bench,
schematic, with deser4 as mended).
