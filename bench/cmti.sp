olexa cmti bench: trim, carrier held on or off, ground step across the barrier
* ----------------------------------------------------------------------
* cmti.sp  common-mode transient immunity
* ----------------------------------------------------------------------

.include $ROOT/spice/olexa_trim.spice
.include $ROOT/spice/olexa_rx.spice
.include $ROOT/bench/stimulus.inc

.option method=gear
.param vin_mv    = 49
.param gain      = 0.49
.param thr       = 6
.param state     = 0
.param pol       = 1
.param slew_kvus = 100

.include $ROOT/bench/cmti_step.inc

* ======================================================================
* Carrier on the transmitter's ground
* ======================================================================
* state 1 turns the carrier on at 1230 ns and holds it, so the output
* is high through the step; state 0 keeps it off.
venv    env   0     pwl(0 0 1229.85n 0 1230.15n {state})
bcar    carr  gnd_tx v = {vin_mv*1e-3/gain} * v(env) * sin(2*pi*2.4e9*time)
vcal    carr  cars  dc 0 ac 1
rsrc    cars  pp    50
xcoup   pp gnd_tx gp gn ct coupler

* Breakpoints every 25 ps through the carrier, as in the link bench.
* Without carrier they come every 100 ps from just before the step.
.param tick_on  = {state > 0.5 ? 1225n : t_step - 2n}
.param tick_per = {state > 0.5 ? 50p : 200p}
vtick   tick  0     pulse(0 1 {tick_on} {tick_per/2} {tick_per/2} 0 {tick_per})
rtick   tick  0     1k

* ======================================================================
* Receiver
* ======================================================================
xrx     gp gn ct ibias vref clk en thr0 thr1 thr2 thr3 dout ready dp vdd 0 olexa_rx
cload   dout  0     1p

.control
set num_threads=1

* coupler gain at the enabled operating point
alterparam en0 = 1
reset
op
ac lin 1 2.4g 2.4g
let cgain = abs(v(gp) - v(gn))
alterparam gain = $&cgain
alterparam en0 = 0
reset
op
let tend = v(tstop)*1e-9

save v(vdd) v(gnd_tx) v(dout) v(ready) v(gp) v(gn) v(ct) v(dp) v(xrx.dn) v(xrx.cmp)
+ v(xrx.ctr) v(xrx.event) v(xrx.xbuf.hold)
* every sequencer output, as in the link bench
save v(xrx.code0) v(xrx.code1) v(xrx.code2) v(xrx.code3) v(xrx.code4) v(xrx.code5)
+ v(xrx.half) v(xrx.tcode0) v(xrx.tcode1) v(xrx.tcode2) v(xrx.tcode3)
tran 25p $&tend 0 2n

* levels before the step
meas tran ct_v      find v(ct) at=1245n
meas tran dout_v    find v(dout) at=1245n
meas tran ct_max    max v(ct) from=1245n
meas tran ct_min    min v(ct) from=1245n
echo "ct_v = $&ct_v"
echo "dout_v = $&dout_v"
echo "ct_max_v = $&ct_max"
echo "ct_min_v = $&ct_min"

set wr_singlescale
set wr_vecnames
let hold = v(xrx.xbuf.hold)
wrdata cmti.dat v(gnd_tx) v(dout) v(ready) hold v(gp) v(gn) v(ct) v(vdd)
.endc
.end
