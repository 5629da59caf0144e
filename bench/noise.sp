olexa noise bench: detector output noise estimate from .noise
* ----------------------------------------------------------------------
* noise.sp  detector output noise, estimate
* ----------------------------------------------------------------------

* KLU breaks .noise, so the sparse solver is kept.
.option sparse

vdd     vdd   0     {vdd}
vbias   vbsup 0     {vdd}
ibias   vbsup ibias 10u
vref    vrefs 0     1.2
rref    vrefs vref  1k
ven     en    0     {vdd}

* coupler, primary in the 50 Ohm source
vsrc    src   0     dc 0 ac 1
rsrc    src   pp    50
xcoup   pp 0 gp gn ct coupler

xcore   gp gn ct ctr dp dn ib_ota ib_ref en loop loop vdd 0 olexa_core
xbias   ibias vref en ib_ota ib_ref ib_bb1 ib_bb2 ib_cmp ib_dac loop_dac loop_dac
+       vdd 0 olexa_bias
xbb     dp dn bbp bbn ib_bb1 ib_bb2 vdd 0 olexa_bb
xcmp    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xdac    ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58

.control
set num_threads=1
noise v(dp,dn) vsrc dec 20 1meg 5g
setplot noise2
let onoise_uv = onoise_total * 1e6
echo "noise_dpdn_uv_rms = $&onoise_uv"
.endc
.end
