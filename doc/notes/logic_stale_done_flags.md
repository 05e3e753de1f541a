# Logic: stale done flags skipped a second calibration or training

The calibrator and the trainer report done (and failed) until their next start. On a
second bring-up the sequencer entered its calibration or training step while the flag
of the first run was still set, took it as the new result and skipped the loop.

Fix: the sequencer ignores the loops' flags in the first word clock of those steps, the
word in which it starts them.
