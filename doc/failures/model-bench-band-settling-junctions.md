# Band changes settled later with junction areas

The model testbench sweeps the bands near the channels in one transient,
with a counter that changed the band code every fourth ring edge. It left
out two periods after each change and required the next two to agree within
0.05%. With junction areas on every device the plate drivers load more
capacitance, and at ss the two periods after the first change differed by
0.055% (137.78 and 137.70 ps, run j1-model-ss). The periods of the next
change already agreed within 0.005%.

A counter that held each band for eight edges, leaving out four periods and
measuring four, settled every change but showed the first band drifting by
0.12% over its first ten periods, while the ring and its bias were still
starting (run j2-model-ss).

The counter now holds each band for eight edges, the testbench leaves out
four periods after each change and measures the next four, and a lead band
before the first, which is not measured, takes the start. Band 31 leads
band 0, because the counter wraps. Every row of the model testbench was met
at ss with this sweep (run j3-model-ss).

The tap sweep met the same start at tt, where its first tap's periods, after
three periods of lead, spread by 0.065% (run j3-model-tt). Its first tap now
waits eight periods, and the model rows were met at tt (run j4-model-tt).
