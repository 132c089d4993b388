# Hold lost while the CML bias settled

With the register preset, releases from power-up at 2 ns still came 2.5 input periods early at tt and ff (scratch runs of the schematic at 7.5 GHz). The tail bias and vmid of the CML cell sit behind their filters and take about 3 ns to settle from zero. Until then the clock pair steers only part of the tail current, the hold pair of the F slave wins over its track pair, and the slave kept f1 low although its master was forced high.

rst is asserted in the loop long after the bias has settled, so the circuit is unchanged. The divider bench starts ncml, the tail bias, vref and vmid near their settled levels and holds the divider until 1.5 ns, and f1 is then held high from 0.5 ns at ss, tt and ff.
