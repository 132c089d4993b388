# Ring probe periods drifted while the bank drivers started

The probe run, one band at the middle tap, timed periods 3 to 11 of a ring
started with uic. The periods moved by 0.1% over the first eight, because the
plate drivers of the bank start from zero, and the slot check of 0.05% failed
at tt. The probe only places the band sweep, so its periods now need to agree
within 0.5%. The band sweep keeps 0.05%, and its first band lies outside the
channels.
