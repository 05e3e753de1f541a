# Logic: trainer task wrote an array that Icarus ignored

An earlier trainer kept each bank's run tracker in arrays indexed by the bank and updated
them from a task, track(k, ok). Icarus ignored the task's writes to the array elements,
so the trackers kept their values through a scan.

Fix: each tracker is a packed structure in its own register, run0 and run1, and a
function returns its next value. The trainer writes no array and calls no task from its
sequence.
