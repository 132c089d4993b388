# Spur from the ring's edges read the lock transient

Over the ten cycles in lock of the all-transistor run, the spur from the
ring's edges read -72.2 dBc and the spur from the vctrl ripple -83.8 dBc, 11.6
dB apart (run a1-loop-tt). Both methods read a known ripple of -70 dBc on a
free ring within 0.05 dB. In lock the phase still relaxes from the start, as
an exponential of about 17 ns, and a parabola removed from ten cycles of it
leaves enough at 250 MHz to read. With a trend of order 3 the two readings
were -83.9 and -82.7 dBc, and with order 4 or 6 -82.5 and -82.7 dBc, from the
same waveforms. Both readings now remove a trend of order 4.

The known ripple of the spur floor run was at first taken at the source, and
both readings came 0.5 dB under it, because the ripple reaches vctrl through
the source resistance and C2. The known level is now the ripple that reaches
vctrl, from the resistance and capacitance that ngspice reports.

The window of both readings first took whatever part of the ten periods the
record held, and the fit accepts two periods or more, so a run cut short
would have read a spur over fewer cycles without a word. Its unit test found
this before any run used it, and the window now fails unless the record and
the ring's edges cover all ten periods.
