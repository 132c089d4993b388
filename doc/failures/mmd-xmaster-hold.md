# X master lost its state in hold at ss

With 24-fin hold pairs, the CML cell held in divide-by-3 mode divided by 2 at ss at 7.5 and 11 GHz (schematic) while it worked at 15 and 20 GHz. In the hold phase the clock pair steers only partly at ss, so the track pair of the X master still carries current. Its inputs are the full differential f, which changes at the start of the hold phase, and that current flipped the stored state before the hold pair could regenerate. The F master survived because its single-ended input drives only half a swing.

The fix enlarges every hold pair to 36 fins, which holds the state at every corner and frequency run since.
