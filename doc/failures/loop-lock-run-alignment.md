# Lock run could not place the reference ahead of the divider

The first lock run placed each reference edge 50 ps ahead of the divider edge
found in the divider run, so that the pump would have to raise vctrl. When the
divider's first edge came within 50 ps of the start (45 ps in a run with the
divider stand-in, whose counter loads N at the first ring edge), the reference
source would have needed a negative delay, and an unpaired divider edge would
have held DN on for a whole reference period. The lock run now places the
reference 50 ps behind the divider's first edge, which is always possible, and
requires vctrl to fall.
