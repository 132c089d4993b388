# Plain long-channel mirrors could not hold the pump current flat

The first pump legs were single mirror devices. On the ASAP7 models a longer
channel does not raise the output resistance beyond l=40n: in a DC sweep of one
device at 0.72 uA per fin (tt, scratch run), the current changed by 5 to 6%
between 0.24 and 0.45 V of drain voltage at every length from 40n to 640n. Two
devices stacked under one gate still changed by 5%. Either would break the 2%
compliance of the up and down currents.

Every leg is now a self-cascode: a lower device at l=160n under an upper device
at l=20n with twice the fins, both on the same gate. The upper device holds the
lower one at a fixed drain voltage. The pump bench then found compliance within
0.7% (tt), 0.9% (ss) and 0.9% (ff) on the schematic.
