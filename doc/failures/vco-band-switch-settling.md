# One period was too short for a band change

The ring testbench sweeps the 32 bands in one transient, with a counter of
ring periods that changes the band code every fourth rising edge of out. A
first version left out one period after each change, measured the next three,
and compared the first of them with the third. At ff it failed at bands 2 and
4 at the top of the window, where those two periods differed by 0.7% and
1.2%, against 0.5% allowed (run ring-scratch, sw_ff). The plate drivers and
the bank take longer than one period of the fast bands (70 ps at ff) to
settle. With two periods left out, in a version that held each band for eight
edges, the periods agreed within 0.005% at every band.

The testbench now leaves out two periods after each change and measures the
next two.
