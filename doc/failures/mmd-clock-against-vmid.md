# Latch clocks driven against vmid starve the tail

The first plan drove the clock pairs of the CML latches directly with `in` against vmid, which sits at the inverter switching point (0.34 V at tt). While `in` is low the vmid device must carry the whole tail current with only vmid on its gate, so the tail node fell to about 0.02 V and the tail left saturation. A transient of the input stage alone (schematic, tt, 7.5 GHz) gave a differential output of -0.26 V with `in` high but only +0.05 V with `in` low, too little to steer a latch clock pair.

The fix keeps the pair of `in` against vmid as an input stage and uses only its `in` side, which switches cleanly between vdd and vdd minus 0.3 V. A second pair compares that node with vref (half a swing below vdd) and gives the latches a full differential clock whose high level is always near vdd, so every latch tail keeps its headroom.
