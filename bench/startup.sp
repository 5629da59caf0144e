olexa startup bench: enable step, replica loop settling
* ----------------------------------------------------------------------
* startup.sp  enable to centre-tap settling
* ----------------------------------------------------------------------

.option method=gear

.include $ROOT/bench/stimulus.inc

* ======================================================================
* Coupler, no carrier
* ======================================================================
rsrc    0     pp    50
xcoup   pp 0 gp gn ct coupler

* ======================================================================
* Core, bias and the baseband input on dp and dn
* ======================================================================
xcore   gp gn ct ctr dp dn ib_ota ib_ref en loop loop vdd 0 olexa_core
xcmr    ct en event vdd 0 olexa_cmr
xbias   ibias vref en ib_ota ib_ref ib_bb1 ib_bb2 ib_cmp ib_dac loop_dac loop_dac
+       vdd 0 olexa_bias
xbb     dp dn bbp bbn ib_bb1 ib_bb2 vdd 0 olexa_bb

* slicer input and DAC reference stand in as diodes
xcmp    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xdac    ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58

.control
set num_threads=1
save v(en) v(ct) v(dp) v(dn)
tran 100p 800n 0 100p
meas tran ct_v find v(ct) at=800n
meas tran dn_v find v(dn) at=800n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(ct)
.endc
.end
