olexa model baseband: baseband and slicer driven with the detector output
* ----------------------------------------------------------------------
* baseband.sp  baseband pole and slicer delay
* ----------------------------------------------------------------------

.include $ROOT/bench/model/held_supply.inc

* dp and dn as the detector run recorded them
.include drive.inc

* ======================================================================
* Baseband, slicer and buffer
* ======================================================================
* The bias block's core outputs and the slicer's DAC outputs end in
* sources at the levels of the channel at the same codes.
.param dp_v  = 1.2
.param ct_v  = 0.5
.param ctr_v = 0.5
.param ota_v = 0.5
.param ref_v = 0.5

xbias   ibias vref en ib_ota ib_ref ib_bb1 ib_bb2 ib_cmp ib_dac loop_dac loop_dac
+       vdd 0 olexa_bias
vota    ib_ota 0    {ota_v}
vref_b  ib_ref 0    {ref_v}
xbb     dp dn bbp bbn ib_bb1 ib_bb2 vdd 0 olexa_bb
xslicer bbp bbn dac_dp dac_ct dac_ctr code0 code1 code2 code3 code4 code5 half
+       tcode0 tcode1 tcode2 tcode3 cmp ib_cmp ib_dac vdd 0 olexa_slicer
vdac_dp  dac_dp  0  {dp_v}
vdac_ct  dac_ct  0  {ct_v}
vdac_ctr dac_ctr 0  {ctr_v}
xbuf    cmp vdd 0 dout vdd 0 olexa_buf
cload   dout  0     1p

.control
set num_threads=1
save v(vdd) v(dp) v(dn) v(bbp) v(bbn) v(cmp) v(dout)
tran 5p 50n 0 25p

set wr_singlescale
set wr_vecnames
wrdata baseband.dat v(vdd) v(dp) v(dn) v(bbp) v(bbn) v(cmp) v(dout)
.endc
.end
