# tx bench: FFE tap steps picked from the wrong edges

The first tap measurement took the last fifteen mid-level crossings of the pad as the
pattern's steps. The RTL sources hold their last word after the pattern, so the pad
kept stepping 0 and 3 and the last crossings were those repeats, which begin with a
fall; the bench stopped with "pad steps do not alternate from a rise" at tt.

Fix: the steps are the first run of alternating crossings, evenly spaced and rising
first, that follows a hold longer than the spacing, so start-up edges ahead of the
pattern and repeats after it are passed over. A test puts one step of the pattern
0.3 UI late and must fail.
