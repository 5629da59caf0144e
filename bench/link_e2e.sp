olexa link_e2e bench: din to dout through transmitter, coupler and receiver, one PRBS7 period
* ----------------------------------------------------------------------
* link_e2e.sp  whole isolator channel end to end
* ----------------------------------------------------------------------

.include $ROOT/spice/olexa_trim.spice
.include $ROOT/spice/olexa_rx.spice
.include $ROOT/spice/olexa_link.spice
.include $ROOT/bench/link_envelope.inc
.include $ROOT/bench/stimulus.inc

.option method=gear
.param thr    = 6
.param t_stop = 2520n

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
* The receiver trims with the transmitter silent, so din holds low until
* two clock cycles after ready (1230 ns at every corner). din follows the
* PRBS7 pattern of the link bench with 0.3 ns edges, through 50 Ohm.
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

* Breakpoints every 25 ps from the first burst hold the step in the
* carrier, while the trim before it runs at up to 500 ps.
vtick   tick  0     pulse(0 1 1225n 25p 25p 0 50p)
rtick   tick  0     1k
vtstop  tstop 0     {t_stop*1e9}

.control
set num_threads=1
op
let run_end = v(tstop)*1e-9
set run_end = "$&run_end"

save v(vdd) v(vdd_tx) v(en) v(din) v(dout) v(ready) v(xlink.gp) v(xlink.gn) i(vtx)
* every sequencer output, as in the link bench
save v(xlink.xrx.code0) v(xlink.xrx.code1) v(xlink.xrx.code2) v(xlink.xrx.code3)
+ v(xlink.xrx.code4) v(xlink.xrx.code5) v(xlink.xrx.half) v(xlink.xrx.tcode0)
+ v(xlink.xrx.tcode1) v(xlink.xrx.tcode2) v(xlink.xrx.tcode3) v(xlink.xrx.cmp)
tran 25p $run_end 0 500p

* carrier at the gates and transmitter current over the pattern
let vgd = v(xlink.gp) - v(xlink.gn)
meas tran vin_all   max vgd from=1230n to=2500n
meas tran itx       avg i(vtx) from=1230n to=2500n
meas tran ready_t   when v(ready) = 0.9 rise=1
let vin_peak_mv = vin_all * 1000
let idd_tx_ma = -itx * 1000
let ready_ns = ready_t * 1e9
echo "vin_peak_mv = $&vin_peak_mv"
echo "idd_tx_ma = $&idd_tx_ma"
echo "ready_ns = $&ready_ns"

set wr_singlescale
set wr_vecnames
let env = v(din) / v(vdd_tx)
wrdata link.dat v(en) env v(dout) v(vdd) v(ready)
.endc
.end
