# Clock buffer starved by a large input swing at ss

With 2.7 kOhm loads on the input pair, its swing at the slow corner (rfactor 1.2) reached 0.49 V. The clock reference then sat at 0.43 V, the reference device of the clock buffer could no longer keep its tail in saturation, and one clock phase swung only 0.2 V. The latches neither tracked nor held properly and the CML cell divided by 1 at 7.5 GHz (schematic, ss).

The fix sets the input pair load to 2 kOhm, the same 0.3 V nominal swing as the latches, so one vref serves both the clock buffer and the single-ended OR of the F master.
