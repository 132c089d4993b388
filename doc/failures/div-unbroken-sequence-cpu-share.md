# Divider testbench over its CPU share with the unbroken sequences

With every modulus 19 to 32 as one unbroken sequence at 7.5 GHz and on the
ring, the divider testbench costs 1.08 to 1.15 times its former CPU time.
The share is 900 s a corner and wire load. The figures were unchanged. The
following table gives the CPU time of both testbenches, each pair run one
after the other on the same host at a load of 1 to 4 on 8 cores
(schematic).

| corner | cwire (fF) | release run before (s) | release run after (s) | testbench before (s) | testbench after (s) | runs |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.15 | 312.5 | 383.2 | 497.2 | 570.1 | c3-div-before-tt, c3-div-tt |
| tt | 0.30 | 344.4 | 413.9 | 507.0 | 580.9 | as above |
| ss | 0.15 | 304.4 | 388.3 | 519.5 | 560.6 | c3-div-before-ss, c3-div-ss |
| ss | 0.30 | 273.3 | 353.1 | 455.9 | 520.1 | as above |

The switching run on the ring is the same in both testbenches, and its CPU
time moved by up to a fifth between the pairs, so the release run gives the
cost of the change. The former testbench was run from a scratch copy of the
tree holding only its committed deck (/tmp/c3-before/build). Both read
errors 0, ftop_ghz 11.0607 and 11.0578 at tt and 8.48688 and 8.48422 at ss,
release_err_periods 0.64805 and 0.641 at tt and 0.55945 and 0.5509 at ss,
and release_spread_periods 0.9177 and 0.916725 at tt and 0.920975 at ss,
with 0.15 and 0.30 fF. The new testbench reads 14 moduli unbroken in the
release run and in the switching run at both corners and wire loads, and
every self-test passes. ff was not run in this comparison.

Each release needs a hold and two periods of its own modulus: the first
edge, then the period that gives the divider delay and the check after the
release. The 14 releases therefore take about 820 input periods at
7.5 GHz. The unbroken sequence runs on from the last release without a
hold and adds 332 input periods, which cost 70 to 84 s (about 0.21 to 0.25 s
an input period). The share was set for 714 input cycles, one period of every
modulus at each frequency, and left out the releases.

The testbench fits the share on this host. The loaded CI that gave the
former testbench 859 and 906 s at tt and ss, and 827 and 831 s with doubled
wire loads, took 1.6 to 1.8 times the CPU time of this host, so it would
give the new testbench about 980 s, and about 950 s with doubled wire loads.
Earlier runs of the new testbench on a host at a load of 5 to 7, whose
folders were not kept, read 805 and 854 s at tt with 0.15 and 0.30 fF and
924 and 925 s at ss and ff with 0.15 fF.

No cut was found that keeps every check. The release run already carries
the sequence, so it adds no second power-up or bias wait, and 50 steps an
input period is the largest step ceiling that ran at ff (failure note,
Release run stopped at ff with 40 steps an input period). On a host as
loaded as that CI, the testbench would need about 1,000 s, so the share
holds only while the host is not loaded past its cores.

In the clean-clone CI of commit 9eb5755, on 8 cores with no other work on
the host, the testbench took 729.2 to 760.5 s with 0.15 fF and 654.8 to
700.4 s with 0.30 fF over tt, ss and ff, inside the share at every corner
and wire load (document "Sign-off run CPU", section 3).
