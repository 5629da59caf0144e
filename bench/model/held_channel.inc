* ----------------------------------------------------------------------
* held_channel.inc  channel with its codes held by sources
* ----------------------------------------------------------------------

.include $ROOT/bench/model/held_supply.inc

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
