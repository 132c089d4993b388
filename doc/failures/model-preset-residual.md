# Preset left a fifth of the step on C1

A relock across a band edge moves the lock voltage by 70 to 100 mV. With the
preset switches at about 1 kohm, 16 preset cycles leave 16% (typical) and 23%
(slow, with C1 at 48 pF) of that step on C1, and the charge on C1 pulls vctrl
back after the release. A first centring that ranked filters by bandwidth
room alone chose 9.6 kohm and 40 pF, whose relock took 1.21 us at typical and
1.66 us at the slow corner. The centring now ranks filters by their relock
at the slow corner, and a C1 of 20 pF with 9.6 kohm, 1.0 pF and a pump scale
of 0.592 relocks in 0.69 us at typical and 0.88 us at the slow corner on the
provisional parameter sets (model, build/model-dev/centre-3.txt). A half-tap
error alone, from the lock voltage with no preset residual, already takes
0.79 us at the slow corner, so the relock of 0.8 us is not reached there by
the filter alone. A preset switch of 500 ohm with a 17-tap ladder brings the
slow corner to 0.76 us (model, build/model-dev/relock-preset-ss.txt), while 24
preset cycles alone do not help.
