# Period check read the schedule's digital nodes

In the first transistor runs of the new divider bench the period check reported every period as "0 0 input periods" on the ring and checked none in the release run, although the written waveforms had passed. The check kept the period's edge times in vectors named t0 and t1, which are also the names of two digital outputs of the schedule source in the transient's plot, so each read gave a two-element vector.

The vectors were renamed edge_a and edge_b, and no vector of the control script now shares a name with a node of the bench.
