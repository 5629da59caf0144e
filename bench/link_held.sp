olexa held-code link bench: trim code from the bench, one PRBS7 period at 100 Mb/s
* ----------------------------------------------------------------------
* link_held.sp  whole channel with a held trim code
* ----------------------------------------------------------------------

.include $ROOT/bench/olexa_rx_held.inc
.include $ROOT/bench/link_envelope.inc
.include $ROOT/bench/stimulus.inc

.option method=gear
.param vin_mv = 49
.param gain   = 0.49
.param offset_mv = 0
.param thr    = 6
.param hold   = 32
.param ready_at_ns = 1190.32

* ======================================================================
* Held trim code
* ======================================================================
* Code, half step and threshold stand where the sequencer leaves them
* from the start. ready rises when the sequencer raises it in link.sp,
* so the output gate opens at the same time.
vcode0  codes0  0   {vdd*(hold - 2*floor(hold/2))}
vcode1  codes1  0   {vdd*(floor(hold/2) - 2*floor(hold/4))}
vcode2  codes2  0   {vdd*(floor(hold/4) - 2*floor(hold/8))}
vcode3  codes3  0   {vdd*(floor(hold/8) - 2*floor(hold/16))}
vcode4  codes4  0   {vdd*(floor(hold/16) - 2*floor(hold/32))}
vcode5  codes5  0   {vdd*floor(hold/32)}
vhalf   halfs   0   {vdd}
vtcode0 tcodes0 0   {vdd*(thr - 2*floor(thr/2))}
vtcode1 tcodes1 0   {vdd*(floor(thr/2) - 2*floor(thr/4))}
vtcode2 tcodes2 0   {vdd*(floor(thr/4) - 2*floor(thr/8))}
vtcode3 tcodes3 0   {vdd*floor(thr/8)}
vready  readys  0   pwl(0 0 {ready_at_ns*1n - 50p} 0 {ready_at_ns*1n + 50p} {vdd})

rcode0  codes0  code0   50
rcode1  codes1  code1   50
rcode2  codes2  code2   50
rcode3  codes3  code3   50
rcode4  codes4  code4   50
rcode5  codes5  code5   50
rhalf   halfs   half    50
rtcode0 tcodes0 tcode0  50
rtcode1 tcodes1 tcode1  50
rtcode2 tcodes2 tcode2  50
rtcode3 tcodes3 tcode3  50
rready  readys  ready   50

* ======================================================================
* Carrier
* ======================================================================
* The source amplitude is set from the coupler gain that the AC run
* measures at the operating point, so the gates see vin_mv peak.
bcar    carr  0     v = {vin_mv*1e-3/gain} * v(env) * sin(2*pi*2.4e9*time)
vcal    carr  cars  dc 0 ac 1
rsrc    cars  pp    50
xcoup   pp 0 gp gn ct coupler

* Breakpoints every 20 ps from the carrier start hold the step there,
* while the time before it runs at 500 ps. Gear, because trapezoidal
* integration rings on the tightly coupled secondary halves.
vtick   tick  0     pulse(0 1 1225n 20p 20p 0 40p)
rtick   tick  0     1k

* ngspice honours these breakpoints only when the circuit holds an
* XSPICE element. Without one the carrier steps grow to 60 ps and the
* gates see 1.7 % more amplitude than in link.sp, so an idle bridge on
* clock and enable stands in for the sequencer's.
aidle   [%vd(clk 0) %vd(en 0)] [dclk den] idle_in
.model  idle_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+                          rise_delay=100p fall_delay=100p

* ======================================================================
* Detector offset stand-in
* ======================================================================
* A current into dp shifts it as a detector offset of offset_mv would
* (4.70 kOhm is R_L in parallel with the sense divider); zero by default.
bofs    0     dp    i = {offset_mv*1e-3/4.70e3}

* ======================================================================
* Receiver
* ======================================================================
xrx     gp gn ct ibias vref en code0 code1 code2 code3 code4 code5 half
+       tcode0 tcode1 tcode2 tcode3 ready dout dp vdd 0 olexa_rx_held
cload   dout  0     1p

.control
set num_threads=1

* coupler gain at the enabled operating point
alterparam en0 = 1
reset
op
ac lin 1 2.4g 2.4g
let cgain = abs(v(gp) - v(gn))
print cgain
alterparam gain = $&cgain
alterparam en0 = 0
reset

save v(vdd) v(en) v(env) v(dout) v(gp) v(gn) i(vdd) v(ready) v(dp) v(xrx.dn) v(ct) v(xrx.loop_core)
+ v(xrx.xcore.tapr) v(xrx.cmp)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(half) v(tcode0) v(tcode1) v(tcode2) v(tcode3)
tran 20p 2520n 0 500p

* operating levels before the carrier
meas tran dp_v      find v(dp) at=1200n
meas tran dn_v      find v(xrx.dn) at=1200n
meas tran ct_v      find v(ct) at=1200n
meas tran tap_v     find v(xrx.loop_core) at=1200n
meas tran tapr_v    find v(xrx.xcore.tapr) at=1200n
meas tran ready_t   when v(ready) = 0.9 rise=1

* input amplitude and supply current over the PRBS period
* The amplitude is read on the settled part of the first run of seven
* ones; vin_peak_mv also keeps the overshoot at the envelope edges.
let vgd = v(gp) - v(gn)
meas tran vin_pk    max vgd from=1235n to=1295n
meas tran vin_all   max vgd from=1230n to=2500n
meas tran isup      avg i(vdd) from=1230n to=2500n
let vin_mv  = vin_pk * 1000
let vin_peak_mv = vin_all * 1000
let idd_ma  = -isup * 1000
let ready_ns = ready_t * 1e9
echo "vin_mv = $&vin_mv"
echo "vin_peak_mv = $&vin_peak_mv"
echo "idd_ma = $&idd_ma"
echo "ready_ns = $&ready_ns"

set wr_singlescale
set wr_vecnames
let dn  = v(xrx.dn)
let cmp = v(xrx.cmp)
wrdata link.dat v(en) v(env) v(dout) v(vdd) v(dp) dn cmp v(ready)
.endc
.end
