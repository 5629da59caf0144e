* ----------------------------------------------------------------------
* olexa_rx.spice  receive channel top level
* ----------------------------------------------------------------------
* Needs olexa_trim.spice (cosimulated FSM) and the leaf cells. dp_test is
* the detector output, brought out for the trim bench's test current.

.subckt olexa_rx gp gn ct ibias vref clk en thr0 thr1 thr2 thr3 dout ready dp_test
+ vdd vss

xcore   gp gn ct ctr dp_test dn ib_ota ib_ref en loop_core loop_core vdd vss olexa_core

xbias   ibias vref en ib_ota ib_ref ib_bb1 ib_bb2 ib_cmp ib_dac loop_dac loop_dac
+       vdd vss olexa_bias

xbb     dp_test dn bbp bbn ib_bb1 ib_bb2 vdd vss olexa_bb

xslicer bbp bbn dp_test ct ctr code0 code1 code2 code3 code4 code5 half
+       tcode0 tcode1 tcode2 tcode3 cmp ib_cmp ib_dac vdd vss olexa_slicer

xcmr    ct en event vdd vss olexa_cmr

xbuf    cmp ready event dout vdd vss olexa_buf

xtrim   clk en cmp thr0 thr1 thr2 thr3 code0 code1 code2 code3 code4 code5 half
+       tcode0 tcode1 tcode2 tcode3 ready vdd vss olexa_trim

.ends olexa_rx
