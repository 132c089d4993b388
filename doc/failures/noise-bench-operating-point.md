# Noise bench operating point stalled with every circuit in one deck

The first noise deck held the ring stage at 24 bias points, the pump, the
bias and seven divider and PFD nodes as separate copies in one netlist, with
one operating point before each .noise run. At tt, dynamic gmin, true gmin
and source stepping all failed, and the transient fallback ran for over ten
minutes of CPU without finishing. The TSPC nodes of the PFD copies float at
DC (dn_n while up_n is sensed, for example), and the pump's dummy switches
and the bank's MOS capacitors leave singular internal nodes.

The bench now runs three decks. Each PFD copy holds the dynamic nodes of the
other side at their levels during the edge, and only the copies that sense a
PFD output carry a pump as their load. The ring stage is one circuit moved
through its bias points with alter, because the bank's singular nodes need
dynamic gmin stepping at every operating point and 24 copies took 23 s of
CPU. Every operating point then converged by dynamic gmin stepping, and the
three decks took 14.3 s of CPU at tt, 16.6 s at ss and 15.7 s at ff
(schematic).
