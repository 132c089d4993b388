# Release delay measures returned minus infinity

The release check first found the f1 and input crossings with a when measure and a td just ahead of the crossing. On the written release waveforms every such measure gave -inf, and each release was reported lost. A td that falls in the sample interval just before the crossing interval, or in the crossing interval itself, makes ngspice return -inf, while a td two samples earlier works.

The bench now counts the rising crossings before the time of interest on the sampled vectors, using the same strict-below to at-or-above test as the measure, and then measures that crossing by number without td. The input period on the ring and the count-mode cnt8 periods are measured the same way.
