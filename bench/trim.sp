olexa trim bench: offset search, then a test-current ramp on dp
* ----------------------------------------------------------------------
* trim.sp  trim search and residual offset
* ----------------------------------------------------------------------

.include $ROOT/spice/olexa_trim.spice
.include $ROOT/spice/olexa_rx.spice
.include $ROOT/bench/stimulus.inc

.option method=gear

* ======================================================================
* Threshold code
* ======================================================================
* thr = 0, so the trip point is the trimmed offset itself
vthr0   thr0  0     0
vthr1   thr1  0     0
vthr2   thr2  0     0
vthr3   thr3  0     0

* ======================================================================
* Coupler, no carrier
* ======================================================================
rsrc    0     pp    50
xcoup   pp 0 gp gn ct coupler

* ======================================================================
* Test current into dp
* ======================================================================
* In nominal DAC steps (0.41 uA, about 1.9 mV at dp): -4 to +4 and back
* at about 80 mV/us. The residual is the mean of the two trips, so the
* slicer's delay cancels.
vsteps  steps 0     pwl(0 0 1250n 0 1300n -4 1500n 4 1700n -4)
bitest  0     dp    i = v(steps) * 0.41u

* ======================================================================
* Receiver
* ======================================================================
xrx     gp gn ct ibias vref clk en thr0 thr1 thr2 thr3 dout ready dp vdd 0 olexa_rx
cload   dout  0     1p

.control
set num_threads=1
* No carrier runs here, so the sequencer's bridges need not cut the
* truncation tolerance to 1; at 7 the codes are the same and the
* residuals move by less than 10 uV.
set xtrtol=7
save v(vdd) v(en) v(dp) v(xrx.dn) v(xrx.cmp) v(steps) v(ready) v(xrx.half)
+ v(xrx.code0) v(xrx.code1) v(xrx.code2) v(xrx.code3) v(xrx.code4) v(xrx.code5)
+ v(xrx.tcode0) v(xrx.tcode1) v(xrx.tcode2) v(xrx.tcode3)
tran 1n 1750n 0 2n

let dn    = v(xrx.dn)
let cmp   = v(xrx.cmp)
let itest = v(steps)
let code0 = v(xrx.code0)
let code1 = v(xrx.code1)
let code2 = v(xrx.code2)
let code3 = v(xrx.code3)
let code4 = v(xrx.code4)
let code5 = v(xrx.code5)
let half  = v(xrx.half)
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(en) v(dp) dn cmp itest code0 code1 code2 code3 code4 code5 half v(ready) v(vdd)
.endc
.end
