olexa startup bench: enable step, replica loop settling
* ----------------------------------------------------------------------
* startup.sp  enable to centre-tap settling
* ----------------------------------------------------------------------

.option method=gear

.include $ROOT/bench/stimulus.inc
.include $ROOT/bench/olexa_rx_held.inc

* ======================================================================
* Coupler, no carrier
* ======================================================================
rsrc    0     pp    50
xcoup   pp 0 gp gn ct coupler

* ======================================================================
* Sequencer outputs while the loop settles
* ======================================================================
* Code 32 (only code5 high), half step and threshold off, ready low: the
* slicer's midscale and code cells load ct and ctr as in the channel.
vcode5  code5 0     {vdd}
vlow    low   0     0

* ======================================================================
* Receive channel
* ======================================================================
xrx     gp gn ct ibias vref en low low low low low code5 low
+       low low low low low dout dp vdd 0 olexa_rx_held
cload   dout  0     1p

* ct is judged against its level at 2 us, so that a slow creep after
* the first few hundred nanoseconds counts against the settling.
.control
set num_threads=1
save v(vdd) v(en) v(ct) v(dp) v(xrx.dn) v(xrx.ib_ref) v(xrx.xcore.tapr) v(xrx.loop_core)
tran 100p 2u 0 100p
meas tran ct_v   find v(ct) at=2u
meas tran dn_v   find v(xrx.dn) at=2u
meas tran tap_v  find v(xrx.loop_core) at=2u
meas tran tapr_v find v(xrx.xcore.tapr) at=2u
meas tran ref_v  find v(xrx.ib_ref) at=2u
meas tran vdd_v  find v(vdd) at=2u

* Replica current against twice ib_ref: the replica's load drop over
* the reference branch's, whose two segments carry half the current.
let ota_in_mv = (tapr_v - tap_v) * 1000
let replica_ratio = (vdd_v - dn_v) / (vdd_v - ref_v)
echo "ota_in_mv = $&ota_in_mv"
echo "replica_ratio = $&replica_ratio"
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(ct)
.endc
.end
