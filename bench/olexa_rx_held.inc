* ----------------------------------------------------------------------
* olexa_rx_held.inc  receive channel with the trim code from the bench
* ----------------------------------------------------------------------

* The instances keep the names and the order of olexa_rx, because
* ngspice draws the mismatch in the order it expands them. A held run
* then sees the same draw as a trim run of the same seed.
.subckt olexa_rx_held gp gn ct ibias vref en code0 code1 code2 code3 code4 code5 half
+ tcode0 tcode1 tcode2 tcode3 ready dout dp_test vdd vss

xcore   gp gn ct ctr dp_test dn ib_ota ib_ref en loop_core loop_core vdd vss olexa_core

xbias   ibias vref en ib_ota ib_ref ib_bb1 ib_bb2 ib_cmp ib_dac loop_dac loop_dac
+       vdd vss olexa_bias

xbb     dp_test dn bbp bbn ib_bb1 ib_bb2 vdd vss olexa_bb

xslicer bbp bbn dp_test ct ctr code0 code1 code2 code3 code4 code5 half
+       tcode0 tcode1 tcode2 tcode3 cmp ib_cmp ib_dac vdd vss olexa_slicer

xcmr    ct en event vdd vss olexa_cmr
xbuf    cmp ready event dout vdd vss olexa_buf

.ends olexa_rx_held
