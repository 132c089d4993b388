# Band search never compared band 0 with band 1

When no SAR trial was fast, the search counted band 0 and kept it without a
comparison, and the channel-change rule of the plan needed both neighbours,
which band 0 and band 31 don't have. At ss a count target of 520 got band 0
(centre 546) from the search and band 1 (516) from the rule. No channel of
the landed ring reaches these bands.

The search's last step now counts band 0 against band 1, the last SAR trial,
and splits between them as between any two bands. The lookup needs only the
neighbour that exists at the end bands. The logic testbench runs two sets
whose ring is scaled so that band 0 and band 31 hold channels, and checks the
band of a cold lock, a stored change and a search at each end.
