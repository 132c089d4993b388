# Long sequences from the pulse source one period short

Every long sequence from the pulse source checked one period fewer than the
testbench expects, 72 of 73 at 7.5 GHz and 14 of 15 in the switching runs
above the ring's top frequency, while the ring's runs checked their full
count. out rises with the supply while the divider is held, and the
sequencer stepped on that edge, so it presented its second word before the
release. The sequence then ran one word early and repeated its last word
(32 in the long sequence, 26 in the switching run) in place of its first of
19, so the last expected edge fell up to nine input periods after the stop
time, which is computed from the sequence. The ring's runs stop 3% later
and still held that edge. One spare input period added to the stop did not
reach it.

rst now holds the sequencer at its first word, so the power-up edge is not
counted. The long sequence at 7.5 GHz then checked 73 periods and each
switching run from the pulse source 15, at tt, ss and ff with both wire
loads (runs div-long/part1 and div-long/part3, schematic).
