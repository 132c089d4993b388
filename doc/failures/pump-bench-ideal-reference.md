# Pump and PFD testbenches could not see the centred current

The pump and PFD testbenches fed the pump an ideal 23 uA reference. When the
loop was centred at a lower pump current, they still passed while the loop
testbench's own pump run at ss read about 1.8% mismatch at 7.1 uA, so the
pump row no longer judged the current that the loop uses.

Both testbenches now feed k VDD/R of the centred bias, 15 uA at tt scaled by
the supply and rfactor (12 uA at ss, 20 uA at ff). Runs fin2-pump-tt, -ss and
-ff give 1.20%, 1.87% and 1.27% mismatch, and the PFD rows stay met (runs
fin2-pfd-tt, -ss and -ff).
