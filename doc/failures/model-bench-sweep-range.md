# Band sweep ended too near the fastest channel at ss

The band sweep is placed from one probe band by the bank law, f in proportion
to 1/(15 + band). At ss the law put band 2 at 7.97 GHz, but the sweep measured
7.64 GHz, within 3% of 7.5 GHz, so the fitted bands beyond it could have
decided a search step and the testbench stopped. The period at ss follows
16.7 + band rather than 15 + band. When an end of the sweep lies within 3% of
the channels, a short sweep of two more bands now follows on that side, at most
twice. At ss one such sweep of bands 0 and 1 cost 1.6 s.
