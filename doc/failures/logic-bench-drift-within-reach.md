# Drift case relocked without a fallback

A drift of +8% after the first lock at N = 25 left the stored band 12 as the
only table candidate, but the relock reached lock without a fallback to the
search. The model extends the ring's law linearly beyond taps 0 and 8 up to
the supply rails, so band 12 spans 5.07 to 7.38 GHz at typical for vctrl from
0 to 0.7 V, and 6.25 GHz stays within reach after an 8% drift. The case now
drifts the ring by -20%, which puts 6.25 GHz above band 12's frequency at the
upper rail.
