# First release from power-up without a modulus

In the first release runs the divider was held from power-up and released at 2 ns, and its first period came out 26 input periods at a programmed 30 (tt) and 14 at 32 (ff), while every later release in the same runs was right (scratch runs of the schematic at 7.5 GHz). The modulus register is clocked only by out, and out stays high while the divider is held, so a register that was never clocked gave the held state an arbitrary word.

In the loop the divider runs through the band search before it is first held, so the register always holds the channel's word. The divider bench now starts the register with the first word through initial conditions on its storage nodes, which stands for that earlier running.
