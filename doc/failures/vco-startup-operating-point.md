# Operating point of the held ring failed at the fast corner

The first benches started the ring by holding one ring node low with .ic and
solving the operating point. At ff, 0.735 V and -40 C, gmin and source stepping
both failed on the held ring and the run aborted before the transient.

The bench now starts with uic from a set state of the three ring nodes, the
control voltage and the band lines, so no operating point is solved. The first
six cycles are skipped, and the period of the next five must agree with the
period of the five after within 0.5%, so a run that has not settled fails.
