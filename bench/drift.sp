olexa drift bench: trim at the corner's temperature, residual at the far end
* ----------------------------------------------------------------------
* drift.sp  trim held across the temperature range
* ----------------------------------------------------------------------

* The search runs on operating points in the control block, as the
* sequencer runs it: midscale, six decisions on cmp from the top bit,
* then the half step. far is the temperature at which the code is read
* again, carried on a netlist line so that a row can set it.
.param far = 125

* ======================================================================
* Supplies and references
* ======================================================================
vdd     vdd   0     {vdd}
vbias   vbsup 0     {vdd}
ibias   vbsup ibias 10u
vref    vrefs 0     1.2
rref    vrefs vref  1k
ven     en    0     {vdd}
vfar    farv  0     {far}
rfar    farv  0     1k

* ======================================================================
* Coupler, no carrier
* ======================================================================
rsrc    0     pp    50
xcoup   pp 0 gp gn ct coupler

* ======================================================================
* Channel without the sequencer
* ======================================================================
xcore   gp gn ct ctr dp dn ib_ota ib_ref en loop loop vdd 0 olexa_core
xcmr    ct en event vdd 0 olexa_cmr
xbias   ibias vref en ib_ota ib_ref ib_bb1 ib_bb2 ib_cmp ib_dac loop_dac loop_dac
+       vdd 0 olexa_bias
xbb     dp dn bbp bbn ib_bb1 ib_bb2 vdd 0 olexa_bb
xslicer bbp bbn dp ct ctr code0 code1 code2 code3 code4 code5 half
+       tcode0 tcode1 tcode2 tcode3 cmp ib_cmp ib_dac vdd 0 olexa_slicer
xbuf    cmp vdd event dout vdd 0 olexa_buf
cload   dout  0     1p

* code lines at midscale, set by the search; thr = 0
vcode0  code0 0     0
vcode1  code1 0     0
vcode2  code2 0     0
vcode3  code3 0     0
vcode4  code4 0     0
vcode5  code5 0     {vdd}
vhalf   half  0     0
vtcode0 tcode0 0    0
vtcode1 tcode1 0    0
vtcode2 tcode2 0    0
vtcode3 tcode3 0    0

* test current into dp, bisected to find the trip point
itest   0     dp    dc 0

.control
set num_threads=1

* detector offset at midscale (code 32 from the netlist), half step off
op
let vdd_v = v(vdd)
let far_c = v(farv)
set vddv = "$&vdd_v"
set far = "$&far_c"
set near = "$temp"
let det_offset_mv = (v(dp) - v(dn)) * 1000
echo "det_offset_mv = $&det_offset_mv"

* search, then the half step
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $vddv
  op
  if v(cmp) < $vddv / 2
    alter vcode$bit dc = 0
  end
end
alter vhalf dc = $vddv
op
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
echo "code = $&code"

* Trip point by bisection of the test current over 3 uA either way
* (about 15 mV at dp), at the trim temperature and at the far end. A DC
* sweep would take twice as long here, because ngspice falls back on
* gmin stepping at every point.
foreach pass 1 2
  if $pass = 2
    option temp = $far
  end
  alter itest dc = 0
  op
  let base = v(dp) - v(dn)
  set basev = "$&base"
  set low = -3e-6
  set high = 3e-6
  alter itest dc = $low
  op
  if v(cmp) < $vddv / 2
    echo "drift: cmp is low with the test current at -3 uA"
    quit 1
  end
  alter itest dc = $high
  op
  if v(cmp) > $vddv / 2
    echo "drift: cmp is high with the test current at +3 uA"
    quit 1
  end
  repeat 11
    let middle = ($low + $high) / 2
    set middlev = "$&middle"
    alter itest dc = $middlev
    op
    if v(cmp) > $vddv / 2
      set low = $middlev
    else
      set high = $middlev
    end
  end
  let shift = (v(dp) - v(dn) - $basev) * 1000
  set residual$pass = "$&shift"
  set base$pass = "$basev"
end

* Back at the trim temperature the detector output at the found code
* repeats to the microvolt, which shows that both temperatures saw one
* mismatch draw.
option temp = $near
alter itest dc = 0
op
let return_mv = (v(dp) - v(dn) - $base1) * 1000

let residual_near_mv = $residual1
let residual_mv = $residual2
let shift_mv = $residual2 - $residual1
echo "residual_near_mv = $&residual_near_mv"
echo "residual_mv = $&residual_mv"
echo "shift_mv = $&shift_mv"
echo "return_mv = $&return_mv"
.endc
.end
