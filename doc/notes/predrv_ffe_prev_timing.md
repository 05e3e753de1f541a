# predrv: previous symbol early at the FFE legs

With four small inverters from the post-tap mux to the FFE pass gates, the FFE legs
following the previous symbol switched 150 ps ahead of the base legs (plus one UI) at
ss, once the base legs had their own delay (scratch run of predrv, drv_out and pad_esd,
ffe 1). The FFE legs following the present symbol switch about 55 ps after the base
legs, through their pass gates.

Fix: six inverters, the first two with 0.35 um channels. The previous-symbol FFE legs
then switch 60 ps after the base legs at ss, with the present-symbol ones.
