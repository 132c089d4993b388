# Input edge ahead of the release counted

In the first full release run at tt (schematic, 7.5 GHz), the release at modulus 22 gave its first edge 1.02 input periods early, just outside the one-period window, while the others lay between -0.92 and -0.10. The cells took rst straight from the pin, and the clock inside the CML cell lags the input pin by about 15 ps, so an input edge that arrived up to about 8 ps before the rst crossing was still counted.

The cells now take rst through a buffer in mmd_ctrl whose first PMOS is 150 nm long. It delays the release by 47 ps at tt (35 ps at ff, 66 ps at ss) and leaves the hold as fast as before. The first-edge errors of the divider bench then lie between -0.73 and +0.21 input periods at tt (build/runs/div-div-tt).
