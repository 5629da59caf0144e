* ----------------------------------------------------------------------
* cmti_step.inc  ground step and threshold code of the cmti benches
* ----------------------------------------------------------------------
* The deck that includes this gives state, pol, slew_kvus and thr.

* ======================================================================
* Ground step
* ======================================================================
* gnd_tx ramps at slew_kvus by 1 kV or for step_max, whichever is
* shorter, from t_step on. The receiver's ground is node 0. The record
* runs 180 ns past the ramp, because the measurement's 175 ns window must
* outlast the longest hold (released about 155 ns after the ramp at
* ss_hot) and the output's answer once the latch opens.
.param t_step   = 1250n
.param step_max = 100n
.param step_dur = {min(1e3/(slew_kvus*1e9), step_max)}
.param step_amp = {pol*slew_kvus*1e9*step_dur}
.param t_stop   = {t_step + step_dur + 180n}
vgtx    gnd_tx 0    pwl(0 0 {t_step} 0 {t_step + step_dur} {step_amp})

* run length, read back after the operating point
vtstop  tstop 0     {t_stop*1e9}

* ======================================================================
* Threshold code
* ======================================================================
vthr0   thr0  0     {vdd*(thr - 2*floor(thr/2))}
vthr1   thr1  0     {vdd*(floor(thr/2) - 2*floor(thr/4))}
vthr2   thr2  0     {vdd*(floor(thr/4) - 2*floor(thr/8))}
vthr3   thr3  0     {vdd*floor(thr/8)}
