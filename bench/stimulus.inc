* ----------------------------------------------------------------------
* stimulus.inc  supply, bias, reference, clock and enable
* ----------------------------------------------------------------------

.param en0 = 0

vdd     vdd   0     {vdd}
vbias   vbsup 0     {vdd}
ibias   vbsup ibias 10u
* The clamp gives the bias source a compliance at vdd while disabled,
* when the block takes no current; it is off once enabled.
dclamp  ibias vbsup dclamp
.model  dclamp d
vref    vrefs 0     1.2
rref    vrefs vref  1k

* 50 MHz clock, enable at 20 ns
vclk    clks  0     pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk    clks  clk   50
ven     ens   0     pulse({en0*vdd} {vdd} 20n 100p 100p 10u 20u)
ren     ens   en    50
