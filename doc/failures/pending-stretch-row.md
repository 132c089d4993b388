# Pending row under a stretch row

The clean-clone CI run of the commit that met the fractional lock row ended
with SIGNOFF FAIL. Every run of the specification then gave a value, and
signoff reported that nothing failed under the pending row of the stretch
row relock_stretch and asked for the row to be removed. A stretch row gates
nothing, so it has nothing to fail while the loop model that measures it is
not built. The earlier runs had not reported it, because the fractional
testbench still exited with an error.

The row was moved from its specification key to the project key
stretch_relock, with the same reason, so the row stays listed until the
loop model measures it. The next clean-clone CI run ended with SIGNOFF OPEN.
