* ============================================================================
* pll.sp                    closed loop of the seven analog blocks
* ============================================================================

.subckt pll ref en preset rst band4 band3 band2 band1 band0
+ trim3 trim2 trim1 trim0 tap3 tap2 tap1 tap0 p4 p3 p2 p1 p0 ext
+ clk_out div cnt8 vctrl vdd vss

* ----------------------------------------------------------------------------
* Bias and filter
* ----------------------------------------------------------------------------

xbias  en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd vss                     bias
xlpf   vctrl preset vset vdd vss                                            lpf

* ----------------------------------------------------------------------------
* Phase detector and pump
* ----------------------------------------------------------------------------

xpfd   ref div rst up upb dn dnb vdd vss                                    pfd
xcp    up upb dn dnb vctrl icp_ref trim3 trim2 trim1 trim0 en vdd vss       cp

* ----------------------------------------------------------------------------
* Oscillator, divider and output
* ----------------------------------------------------------------------------

xvco   vctrl band4 band3 band2 band1 band0 ring vdd vss                     vco
xmmd   ring p4 p3 p2 p1 p0 ext rst ncml div cnt8 vdd vss                    mmd
xbuf   ring clk_out vdd vss                                                 buf

* ----------------------------------------------------------------------------
* Wiring between blocks
* ----------------------------------------------------------------------------

cicp   icp_ref  vss  {cwire}     $ wire load
cncml  ncml     vss  {cwire}     $ wire load
cvset  vset     vss  {cwire}     $ wire load
cup    up       vss  {cwire}     $ wire load
cupb   upb      vss  {cwire}     $ wire load
cdn    dn       vss  {cwire}     $ wire load
cdnb   dnb      vss  {cwire}     $ wire load
cring  ring     vss  {cwire}     $ wire load

.ends pll
