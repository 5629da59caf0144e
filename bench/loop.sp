olexa loop bench: replica bias loop gain by Tian's probe
* ----------------------------------------------------------------------
* loop.sp  replica bias loop stability
* ----------------------------------------------------------------------

* ======================================================================
* Blocks outside the core
* ======================================================================
* Sign-off supplies these itself where they are listed cells, as in the
* whole channel's configuration; the core's own configuration needs them.
.include $ROOT/spice/coupler.spice
.include $ROOT/spice/olexa_bias.spice
.include $ROOT/spice/olexa_bb.spice
.include $ROOT/spice/olexa_cmr.spice

* ======================================================================
* Supplies and references
* ======================================================================
vdd     vdd   0     {vdd}
vbias   vbsup 0     {vdd}
ibias   vbsup ibias 10u
vref    vrefs 0     1.2
rref    vrefs vref  1k
ven     en    0     {vdd}

* ======================================================================
* Coupler, primary in 50 Ohm
* ======================================================================
rsrc    0     pp    50
xcoup   pp 0 gp gn ct coupler

* ======================================================================
* Core, bias and the baseband input on dp and dn
* ======================================================================
xcore   gp gn ct ctr dp dn ib_ota ib_ref en xd xl vdd 0 olexa_core
xcmr    ct en event vdd 0 olexa_cmr
xbias   ibias vref en ib_ota ib_ref ib_bb1 ib_bb2 ib_cmp ib_dac loop_dac loop_dac
+       vdd 0 olexa_bias
xbb     dp dn bbp bbn ib_bb1 ib_bb2 vdd 0 olexa_bb

* slicer input and DAC reference stand in as diodes
xcmp    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xdac    ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* ======================================================================
* Tian probe at the OTA input
* ======================================================================
vtian   xd    xl    dc 0 ac 0
itian   0     xl    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vtian acmag=1
alter itian acmag=0
ac dec 40 1k 10g
set run1 = $curplot
alter vtian acmag=0
alter itian acmag=1
ac dec 40 1k 10g
wrdata loop.tian {$run1}.v(xl) {$run1}.i(vtian) v(xl) i(vtian)
.endc
.end
