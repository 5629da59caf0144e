olexa cmti_tx bench: trim, transmitter held on or off, ground step across the barrier
* ----------------------------------------------------------------------
* cmti_tx.sp  ground step with the transmitter in place
* ----------------------------------------------------------------------

.include $ROOT/spice/olexa_trim.spice
.include $ROOT/spice/olexa_rx.spice
.include $ROOT/spice/olexa_link.spice
.include $ROOT/bench/stimulus.inc

.option method=gear
.param thr       = 6
.param state     = 0
.param pol       = 1
.param slew_kvus = 100

.include $ROOT/bench/cmti_step.inc

* ======================================================================
* Transmitter on its own ground
* ======================================================================
* Supply, bias, enable and din all ride on gnd_tx. state 1 raises din at
* 1230 ns and holds it, so the output is high through the step; state 0
* keeps din low.
vtx     vdd_tx gnd_tx {vdd}
vbtx    vbtxs gnd_tx  {vdd}
ibtx    vbtxs ibias_tx 10u
dbtx    ibias_tx vbtxs dclamp
ventx   entxs gnd_tx  pwl(0 0 20n 0 20.1n {vdd})
rentx   entxs en_tx   50
vdin    dins  gnd_tx  pwl(0 0 1229.95n 0 1230.05n {state*vdd})
rdin    dins  din     50

* Breakpoints every 25 ps through the carrier, as in the link bench.
* Without carrier they come every 100 ps from just before the step.
.param tick_on  = {state > 0.5 ? 1225n : t_step - 2n}
.param tick_per = {state > 0.5 ? 50p : 200p}
vtick   tick  0     pulse(0 1 {tick_on} {tick_per/2} {tick_per/2} 0 {tick_per})
rtick   tick  0     1k

* ======================================================================
* Receiver
* ======================================================================
xlink   din en_tx ibias_tx vdd_tx gnd_tx ibias vref clk en thr0 thr1 thr2 thr3 dout ready dp vdd 0
+       olexa_link
cload   dout  0     1p

.control
set num_threads=1

op
let tend = v(tstop)*1e-9

save v(vdd) v(gnd_tx) v(dout) v(ready) v(xlink.gp) v(xlink.gn) v(xlink.ct) v(dp) v(xlink.xrx.dn)
+ v(xlink.xrx.cmp) v(xlink.xrx.ctr) v(xlink.xrx.event) v(xlink.xrx.xbuf.hold)
* every sequencer output, as in the link bench
save v(xlink.xrx.code0) v(xlink.xrx.code1) v(xlink.xrx.code2) v(xlink.xrx.code3)
+ v(xlink.xrx.code4) v(xlink.xrx.code5) v(xlink.xrx.half) v(xlink.xrx.tcode0)
+ v(xlink.xrx.tcode1) v(xlink.xrx.tcode2) v(xlink.xrx.tcode3)
tran 25p $&tend 0 2n

* levels before the step
meas tran ct_v      find v(xlink.ct) at=1245n
meas tran dout_v    find v(dout) at=1245n
meas tran ct_max    max v(xlink.ct) from=1245n
meas tran ct_min    min v(xlink.ct) from=1245n
echo "ct_v = $&ct_v"
echo "dout_v = $&dout_v"
echo "ct_max_v = $&ct_max"
echo "ct_min_v = $&ct_min"

set wr_singlescale
set wr_vecnames
let hold = v(xlink.xrx.xbuf.hold)
let gp = v(xlink.gp)
let gn = v(xlink.gn)
let ct = v(xlink.ct)
wrdata cmti.dat v(gnd_tx) v(dout) v(ready) hold gp gn ct v(vdd)
.endc
.end
