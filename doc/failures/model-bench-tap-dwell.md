# Tap sweep slot held one ring period

With 3.9 estimated periods at each tap and the first 1.4 left out, the timed
window of a tap slot was 2.5 periods long, which can hold only two rising
edges. At ff the slot at tap 3 of band 11 held one full period, and the tap
sweep failed. A window must span one period more than the periods it times, so
the dwell is now 4.6 estimated periods, a timed window of 3.2. The estimate
never exceeds the true period below the middle tap, since it allows for a
Kv/f of 0.8 per volt.
