* ============================================================================
* buf_behav.sp              output buffer stand-in from a B-source
* ============================================================================

.subckt buf_behav in out vdd vss

bdrive  drive  vss  V = 0.5 * V(vdd, vss) * (1 + tanh(V(in, vss) / 0.05
+                       - 0.5 * V(vdd, vss) / 0.05))
rout    drive  out  {100*rfactor}        $ about 7 ps into 50 fF, like the last stage
cin     in     vss  {cwire}              $ wire load

.ends buf_behav
