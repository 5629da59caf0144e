olexa model link: transmitter, coupler, receiver and sequencer end to end on a short bit pattern
* ----------------------------------------------------------------------
* link.sp  reference delays from din for the model
* ----------------------------------------------------------------------

.include $ROOT/spice/olexa_trim.spice
.include $ROOT/spice/olexa_rx.spice
.include $ROOT/spice/olexa_link.spice
.include $ROOT/bench/stimulus.inc

* din pattern, written into the run folder
.include envelope.inc

.option method=gear
.param thr = 6

* ======================================================================
* Threshold code
* ======================================================================
vthr0   thr0  0     {vdd*(thr - 2*floor(thr/2))}
vthr1   thr1  0     {vdd*(floor(thr/2) - 2*floor(thr/4))}
vthr2   thr2  0     {vdd*(floor(thr/4) - 2*floor(thr/8))}
vthr3   thr3  0     {vdd*floor(thr/8)}

* ======================================================================
* Transmitter side
* ======================================================================
* din holds low until 1230 ns, so the receiver trims with the
* transmitter silent, then follows the pattern with 0.3 ns edges.
vtx     vdd_tx 0    {vdd}
vbtx    vbtxs 0     {vdd}
ibtx    vbtxs ibias_tx 10u
dbtx    ibias_tx vbtxs dclamp
ventx   entxs 0     pwl(0 0 20n 0 20.1n {vdd})
rentx   entxs en_tx 50
bdin    dins  0     v = {vdd} * v(env)
rdin    dins  din   50

* ======================================================================
* Channel
* ======================================================================
xlink   din en_tx ibias_tx vdd_tx 0 ibias vref clk en thr0 thr1 thr2 thr3 dout ready dp vdd 0
+       olexa_link
cload   dout  0     1p

* 25 ps steps from the first burst, 500 ps through the trim
vtick   tick  0     pulse(0 1 1225n 25p 25p 0 50p)
rtick   tick  0     1k

.control
set num_threads=1
* Every sequencer output is saved, as the link bench does, because a run
* without them once never raised ready.
save v(vdd) v(vdd_tx) v(en) v(din) v(dout) v(ready) v(xlink.gp) v(xlink.gn)
+ v(xlink.xrx.code0) v(xlink.xrx.code1) v(xlink.xrx.code2) v(xlink.xrx.code3)
+ v(xlink.xrx.code4) v(xlink.xrx.code5) v(xlink.xrx.half) v(xlink.xrx.tcode0)
+ v(xlink.xrx.tcode1) v(xlink.xrx.tcode2) v(xlink.xrx.tcode3) v(xlink.xrx.cmp)
tran 25p 1400n 0 500p

set wr_singlescale
set wr_vecnames
let env = v(din) / v(vdd_tx)
wrdata link.dat v(en) env v(dout) v(vdd)
let vgd = v(xlink.gp) - v(xlink.gn)
wrdata carrier.dat env vgd
.endc
.end
