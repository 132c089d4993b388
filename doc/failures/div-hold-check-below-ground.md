# Low hold read as a lost measure

At ss and −40 C with doubled wire loads, the release run found none of its
13 holds taken while out was low, lost one measure and failed with no
release figure, with the fixed 25 uA tail and with the bias block alike
(runs divbias-div-before-ss-cold and divbias-div-ss-cold). Each voltage
measure of the testbench started from −1 V and counted as lost when it
stayed below zero, because a failed measure keeps its old value. At the
hold that falls while out is low, out sat just below ground, so
the check read a good low level as a lost measure and as a hold with out
high.

The voltage measures now start from −999 V and count as lost below −900 V.
The same crossing then found one hold with out low and no lost measure
(run divbias-div-ss-cold2). The runs at tt, ss and ff lost no measure
before the change, so their figures stand.
