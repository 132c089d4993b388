# Printed value split by a note on stderr

The clean-clone CI of commit 651047b stopped the model testbench at tt with
"the pump run printed no dn_trim_14". The log held "dn_tri", then a block of
notes from gmin stepping, then the rest of the line. The testbenches ran
ngspice with stderr joined to stdout in one file. ngspice buffers stdout
when it writes to a file and writes stderr at once, so a note could land in
the middle of a printed value. KLU, which the pump deck had just taken up,
stepped gmin at tt where Sparse had not, so notes came where none had come
before.

The shared simulation call now catches stderr apart and writes it to the
log after stdout, so no printed line can be split, and it still scans both
for errors. Run v3-model-tt is the model testbench at tt with the change.
