* ----------------------------------------------------------------------
* link_channel.inc  carrier, receiver and measurements of the link benches
* ----------------------------------------------------------------------
* The deck that includes this gives the envelope (env), the parameters
* vin_mv, gain, offset_mv and thr, and t_stop, the run's length.

* ======================================================================
* Threshold code
* ======================================================================
* thr pins from the code, 6 (12 mV) by default
vthr0   thr0  0     {vdd*(thr - 2*floor(thr/2))}
vthr1   thr1  0     {vdd*(floor(thr/2) - 2*floor(thr/4))}
vthr2   thr2  0     {vdd*(floor(thr/4) - 2*floor(thr/8))}
vthr3   thr3  0     {vdd*floor(thr/8)}

* ======================================================================
* Carrier
* ======================================================================
* The source amplitude is set from the coupler gain that the AC run
* measures at the operating point, so the gates see vin_mv peak.
bcar    carr  0     v = {vin_mv*1e-3/gain} * v(env) * sin(2*pi*2.4e9*time)
vcal    carr  cars  dc 0 ac 1
rsrc    cars  pp    50
xcoup   pp 0 gp gn ct coupler

* ======================================================================
* Detector offset stand-in
* ======================================================================
* A current into dp shifts it as a detector offset of offset_mv would
* (4.70 kOhm is R_L in parallel with the sense divider); zero by default.
bofs    0     dp    i = {offset_mv*1e-3/4.70e3}

* ======================================================================
* Time steps
* ======================================================================
* Gear, because trapezoidal integration rings on the tightly coupled
* secondary halves. Breakpoints every 25 ps from the carrier start cap
* the step there, while the trim before it runs at up to 500 ps.
.option method=gear
vtick   tick  0     pulse(0 1 1225n 25p 25p 0 50p)
rtick   tick  0     1k

* run length, read back after the operating point
vtstop  tstop 0     {t_stop*1e9}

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
let run_end = v(tstop)*1e-9
let last_bit = run_end - 20e-9
set run_end = "$&run_end"
set last_bit = "$&last_bit"
ac lin 1 2.4g 2.4g
let cgain = abs(v(gp) - v(gn))
print cgain
alterparam gain = $&cgain
alterparam en0 = 0
reset

save v(vdd) v(en) v(env) v(dout) v(gp) v(gn) i(vdd) v(ready) v(dp) v(xrx.dn) v(ct) v(xrx.loop_core)
+ v(xrx.xcore.tapr) v(xrx.cmp)
* Every sequencer output is saved. With half left out, the run at ss,
* 125 C, 1.98 V never raised ready, though nothing else differed; the
* cause inside ngspice was not found.
save v(xrx.code0) v(xrx.code1) v(xrx.code2) v(xrx.code3) v(xrx.code4) v(xrx.code5)
+ v(xrx.half) v(xrx.tcode0) v(xrx.tcode1) v(xrx.tcode2) v(xrx.tcode3)
tran 25p $run_end 0 500p

* operating levels before the carrier
meas tran dp_v      find v(dp) at=1200n
meas tran dn_v      find v(xrx.dn) at=1200n
meas tran ct_v      find v(ct) at=1200n
meas tran tap_v     find v(xrx.loop_core) at=1200n
meas tran tapr_v    find v(xrx.xcore.tapr) at=1200n
meas tran ready_t   when v(ready) = 0.9 rise=1

* input amplitude, detector swing and supply current
* Every pattern opens with seven ones. The amplitude and the swing are
* read on the settled part of that run; vin_peak_mv also keeps the
* overshoot at the envelope edges. The swing is the drop from dp - dn at
* 1225n, because the threshold load moves that level at about 1190n.
let vgd = v(gp) - v(gn)
let vdet = v(dp) - v(xrx.dn)
meas tran vin_pk    max vgd from=1235n to=1295n
meas tran vin_all   max vgd from=1230n to=$last_bit
meas tran vdet_idle find vdet at=1225n
meas tran vdet_ones avg vdet from=1235n to=1295n
meas tran isup      avg i(vdd) from=1230n to=$last_bit
let vin_mv  = vin_pk * 1000
let vin_peak_mv = vin_all * 1000
let swing_mv = (vdet_idle - vdet_ones) * 1000
let idd_ma  = -isup * 1000
let ready_ns = ready_t * 1e9
echo "vin_mv = $&vin_mv"
echo "vin_peak_mv = $&vin_peak_mv"
echo "swing_mv = $&swing_mv"
echo "idd_ma = $&idd_ma"
echo "ready_ns = $&ready_ns"

set wr_singlescale
set wr_vecnames
let dn  = v(xrx.dn)
let cmp = v(xrx.cmp)
wrdata link.dat v(en) v(env) v(dout) v(vdd) v(dp) dn cmp v(ready)
.endc
