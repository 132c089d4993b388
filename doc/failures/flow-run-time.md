# Flow run longer than the testbench's time-out

The first sign-off run of the flow testbench was stopped by its own
30-minute limit during detailed routing (run f1, `signoff sim` with a local
configuration on 2 cores, with the host's load near 16 on 8 cores). The
logic maps to about 29,500 cells at synthesis, 2171 of them registers, most
of them in the code table, and the hold repair after the clock tree added
2935 buffers at the fast corner. Synthesis took 2.5 minutes, global
placement 4.4, placement repair and legalisation 3.6, the clock tree with
its repair 3.3 and global routing 12.1, of which pin access took 8.5.
The design had met setup at every stage before the stop (worst slack
136 ps after global routing, no hold miss left).

A second run continued from the saved global routing with the flow's own
step targets (do-5_2_route onwards) in the same folder. The testbench's
time-out must allow about an hour on a loaded host, so the testbench is not
yet part of the sign-off run, and its rows stay open. Switching off the
routability- and timing-driven modes of global placement and a hold margin
at the ring's clocks below 20 ps are the candidates to shorten it, and
neither has been run.
