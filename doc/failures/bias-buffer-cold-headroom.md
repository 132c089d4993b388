# vset buffer lost a tap of accuracy at slow and cold

The first buffer had one NMOS and one PMOS input pair, each driving one
output device through its own mirror. At ss, 0.665 V and -40 C (a corner
crossing) the window ends are out of reach of one pair each: at tap 0
(0.24 V) the NMOS pair's tail is left with no headroom, and at tap 8
(0.43 V) the PMOS pair's source would sit above vdd. The output device of
the dead pair is then cut off, and the other pair can only hold vset by
nearly cutting off its own device. The bias bench read offsets of -23 mV at
tap 0 and +27 mV at tap 8, about one tap each, which would have made the Kv
count at the window ends read about 27% high.

Each mirror now has a second input pair fed through matched source
followers: an NMOS pair whose inputs are shifted up by a PMOS follower, and a
PMOS pair whose inputs are shifted down by an NMOS follower. Each output
device is so driven over the whole window. The same bench then read offsets
under 1 mV at every tap at that crossing (schematic).
