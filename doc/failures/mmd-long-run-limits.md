# Long divider run short by one period and over the run limit

The first `make div-long` (four of six runs, tt, ss, ss with doubled wire
loads and ff) divided the 72-modulus sequence at 7.5 GHz with no wrong
period, but each run checked 72 periods where the testbench expects 73, and
each reached the sign-off command's 30-minute limit on one run during its
ring run. The cause of the missing period is not found yet. The stop time is
computed from the sequence with no spare period, which is the first suspect.
The fix of the limit is a longer limit for the long mode or its runs split
over several decks. Both stay open on the pending list.
