olexa model tx: transmitter into the coupler and the held channel, settling burst then one short burst
* ----------------------------------------------------------------------
* tx.sp  transmitter start, stop and settled carrier
* ----------------------------------------------------------------------

.include $ROOT/bench/model/held_channel.inc

.option method=gear
.model  dclamp d

* ======================================================================
* Transmitter
* ======================================================================
* The receiver starts from its enabled operating point. The transmitter
* is enabled after it, as its own benches do, so that it arms on the
* first din edge and not in the operating point. A 100 ns burst from
* 100 ns settles the amplitude loop before the 30 ns burst that is fitted.
vtx     vdd_tx 0    {vdd}
vbtx    vbtxs 0     {vdd}
ibtx    vbtxs ibias_tx 10u
dbtx    ibias_tx vbtxs dclamp
ventx   entxs 0     pwl(0 0 1n 0 1.1n {vdd})
rentx   entxs en_tx 50
vdin    dins  0     pwl(0 0 99.85n 0 100.15n {vdd} 199.85n {vdd} 200.15n 0
+                      209.85n 0 210.15n {vdd} 239.85n {vdd} 240.15n 0)
rdin    dins  din   50

xtx     din en_tx ibias_tx pp pn vdd_tx 0 olexa_tx
xcoup   pp pn gp gn ct coupler

* 25 ps steps from the first burst, up to 1 ns before it
vtick   tick  0     pulse(0 1 99n 25p 25p 0 50p)
rtick   tick  0     1k

.control
set num_threads=1
save v(din) v(vdd) v(gp) v(gn)
tran 25p 250n 0 1n

let vgd = v(gp) - v(gn)
set wr_singlescale
set wr_vecnames
wrdata tx.dat v(din) v(vdd) vgd
.endc
.end
