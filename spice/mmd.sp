* ============================================================================
* mmd.sp                    multi-modulus divider, 16 to 63
* ============================================================================

.subckt mmd in p4 p3 p2 p1 p0 ext rst ncml out cnt8 vdd vss

* ----------------------------------------------------------------------------
* First cell in CML and its converter
* ----------------------------------------------------------------------------
* rst holds the state that follows an output edge: f1 high, x1 loaded from
* p0reg, each TSPC cell's f loaded from its own bit (cell 5 only with ext),
* x and mod low, and every TSPC clock high. The ring keeps running. The
* modulus register is not reset, because out stays high while held, so the
* register keeps the word of the last edges and sets the held state. The
* cells take rst through the buffer in mmd_ctrl, whose delay makes sure that
* an input edge just ahead of the rst crossing is never counted.

X1   in     swallow  swallowb  rstd  ncml  f1    f1b   vdd vss  div23_cml
X2   f1     f1b      clk2                              vdd vss  cml2cmos

* ----------------------------------------------------------------------------
* TSPC cells 2 to 5
* ----------------------------------------------------------------------------
* Cell 5 takes extreg as its enable and its mod input, so it waits at its
* ready state while ext is low and starts in step when ext rises.

X3   clk2   mod3     p1reg     vdd     rstd  clk3   mod2  vdd vss  div23_tspc
X4   clk3   mod4     p2reg     vdd     rstd  clk4   mod3  vdd vss  div23_tspc
X5   clk4   modin4   p3reg     vdd     rstd  clk5   mod4  vdd vss  div23_tspc
X6   clk5   extreg   p4reg     extreg  rstd  fout5  mod5  vdd vss  div23_tspc

* ----------------------------------------------------------------------------
* Swallow gate, range extension and output drivers
* ----------------------------------------------------------------------------
* out is the inverted mod output of cell 2. It stays low for 2 or 3 input
* periods before each rising edge and high for the rest of the period.

X7   mod2 p0reg mod5 extreg clk4 rst rstd swallow swallowb modin4 out cnt8 vdd vss mmd_ctrl

* ----------------------------------------------------------------------------
* Modulus register, clocked by out
* ----------------------------------------------------------------------------
* The word presented after rising edge k of out sets the period from edge
* k+2 to edge k+3. Every cell reads its bit in the period before the one it
* lengthens, while ext acts on the period in which it is read, so ext passes
* two register stages and p one.

XR0  p0      out  p0reg   vdd vss  mmd_dff
XR1  p1      out  p1reg   vdd vss  mmd_dff
XR2  p2      out  p2reg   vdd vss  mmd_dff
XR3  p3      out  p3reg   vdd vss  mmd_dff
XR4  p4      out  p4reg   vdd vss  mmd_dff
XR5  ext     out  extmid  vdd vss  mmd_dff
XR6  extmid  out  extreg  vdd vss  mmd_dff

.ends
