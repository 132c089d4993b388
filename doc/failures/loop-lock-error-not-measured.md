# Lock error of a settled loop read as not measured

With 750 settling cycles the loop testbench printed lock errors of
0.006 ppm at tt and ff (runs lc-loop2-tt and lc-loop-ff). The sign-off
command reads a figure under a thousandth of its limit as one printed in the
wrong unit, so the rows lock_typical and lock_corners came out as not
measured there, while ss with 0.687 ppm was met (run lc-loop2-ss). The
figure is in ppm, and the lock error of a loop that has settled lies this far
under 10 ppm. The command asks for the bench entry in the sign-off
configuration to declare lock_err_ppm as printed. That entry is open.
