olexa model tx: transmitter, coupler and the held channel, din to dout on the short pattern
* ----------------------------------------------------------------------
* tx.sp  transmitter envelope and the channel's delays from din
* ----------------------------------------------------------------------

.include $ROOT/bench/model/held_channel.inc

* trtol of 1, which the cosimulated sequencer sets in the end-to-end
* run that this one stands beside; the default of 7 damps the tank.
.option method=gear trtol=1
.model  dclamp d

* ======================================================================
* Transmitter
* ======================================================================
* The receiver starts from its enabled operating point. The transmitter
* is enabled at 20 ns and arms on the first din edge at 1230 ns, as in
* the end-to-end runs, so that its amplitude loop starts from the same
* precharge; din then follows the short pattern, written into the run
* folder, with 0.3 ns edges through 50 Ohm.
.include envelope.inc
vtx     vdd_tx 0    {vdd}
vbtx    vbtxs 0     {vdd}
ibtx    vbtxs ibias_tx 10u
dbtx    ibias_tx vbtxs dclamp
ventx   entxs 0     pwl(0 0 20n 0 20.1n {vdd})
rentx   entxs en_tx 50
bdin    dins  0     v = {vdd} * v(env)
rdin    dins  din   50

xtx     din en_tx ibias_tx pp pn vdd_tx 0 olexa_tx
xcoup   pp pn gp gn ct coupler

* 25 ps steps from the first burst, up to 1 ns before it
vtick   tick  0     pulse(0 1 1225n 25p 25p 0 50p)
rtick   tick  0     1k

.control
set num_threads=1
save v(din) v(vdd) v(gp) v(gn) v(en_tx) v(dout)
tran 25p 1400n 0 1n

let vgd = v(gp) - v(gn)
set wr_singlescale
set wr_vecnames
wrdata tx.dat v(din) v(vdd) vgd
* din to dout as the link bench measures it. The window opens at 1200 ns,
* where ready has risen in the end-to-end run: the transmitter's enable
* at 20 ns moves the held channel's output once, while the real channel
* is still trimming then.
let en = time gt 1.2e-6
let env = v(din) / v(vdd)
wrdata link.dat en env v(dout) v(vdd)
.endc
.end
