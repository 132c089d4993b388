# Shortest settling run gave no earlier lock error

The loop testbench accepted `--cycles 80` as its shortest settling run, twice
the 40 cycles of the lock error. A run of 80 cycles stopped with "divider has
40 edges, 41 needed" (runs loopfast-s20-tt and loopfast-s20k-tt). The lock
errors over the last 40 cycles and the 40 before them need 81 divider edges
after release, and a run of 80 cycles gives 80. The testbench now takes 81
cycles or more.
