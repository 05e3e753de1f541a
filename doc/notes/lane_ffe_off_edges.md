# lane: eye with the FFE held off after the edge shaping

The base-leg delay that holds the pad's slope under 12.5 V/ns at ss gives each pad
edge a short shoulder near mid swing (see the pad slope note). The ss lane at the
trained codes, where the logic chose ffe 1, compared 272 bits with 0 errors and a worst
eye of 125.5 mV and 0.535 UI, against 112.1 mV and 0.585 UI before the FFE and the
edge shaping (lane bench, schematic). With the trainer held to ffe 0
(ROSPAM_FFE_MAX=0) the same bench gave 2 errors in 272 bits and 103.4 mV and 0.470 UI,
so the shaped edges alone close the eye's width by about 20 % and the tap wins it back.

Faster delay inverters (2.5 and 1.5 times, or 4 and 2 times, the drawn widths) moved the
base legs 20 to 35 ps earlier but left the steepest pad edge at 10.7 to 10.8 V/ns in a
scratch ss run of predrv, drv_out and pad_esd, so the shoulder is set by the two groups
of legs more than by the delay. Not fixed: a smoother turn-on, with the base leg split
into two delayed halves, would need more devices than the lane's budget leaves.
