olexa tx bench: transmitter into the coupler and the receiver, long burst then 1010
* ----------------------------------------------------------------------
* tx.sp  transmitter start, stop, amplitude and current
* ----------------------------------------------------------------------

.include $ROOT/bench/olexa_rx_held.inc
.include $ROOT/bench/stimulus.inc

* Gear's truncation control damps the tank and lowers its frequency at
* the default trtol of 7: at tt the carrier read 67 to 81 mV at 2.46 GHz,
* against 82 to 114 mV at 2.65 GHz with the step held to 5 ps. trtol of
* 0.25 reads within 1% of that (2.64 GHz, 82 to 113 mV) at 40% of its
* time; the decks with the cosimulated sequencer run at 1, which reads
* the carrier 5% and the frequency 1.4% low.
.option method=gear trtol=0.25
.param hold = 32
.param thr  = 6

* ======================================================================
* Receiver, trim code held
* ======================================================================
* The receiver loads the secondary as in use. Its code stands at
* midscale and ready is high, because its output is not judged here.
vcode   codes 0     0
vhigh   highs 0     {vdd}
rcode0  codes code0 50
rcode1  codes code1 50
rcode2  codes code2 50
rcode3  codes code3 50
rcode4  codes code4 50
rcode5  highs code5 50
rhalf   highs half  50
rtcode0 codes tcode0 50
rtcode1 highs tcode1 50
rtcode2 highs tcode2 50
rtcode3 codes tcode3 50
rready  highs ready 50

xrx     gp gn ct ibias vref en code0 code1 code2 code3 code4 code5 half
+       tcode0 tcode1 tcode2 tcode3 ready dout dp vdd 0 olexa_rx_held
cload   dout  0     1p

* ======================================================================
* Transmitter
* ======================================================================
* Own supply source, so that its current is read alone. din holds low
* until 300 ns, then one 200 ns burst settles the amplitude loop, then
* four bits of 1010 at 100 Mb/s.
vtx     vdd_tx 0    {vdd}
vbtx    vbtxs 0     {vdd}
ibtx    vbtxs ibias_tx 10u
dbtx    ibias_tx vbtxs dclamp
ventx   entxs 0     pwl(0 0 20n 0 20.1n {vdd})
rentx   entxs en_tx 50
vdin    dins  0     pwl(0 0 300n 0 300.1n {vdd} 500n {vdd} 500.1n 0
+                      600n 0 600.1n {vdd} 610n {vdd} 610.1n 0
+                      620n 0 620.1n {vdd} 630n {vdd} 630.1n 0
+                      640n 0 640.1n {vdd} 650n {vdd} 650.1n 0
+                      660n 0 660.1n {vdd} 670n {vdd} 670.1n 0)
rdin    dins  din   50

xtx     din en_tx ibias_tx pp pn vdd_tx 0 olexa_tx
xcoup   pp pn gp gn ct coupler

* Breakpoints every 25 ps from the first burst hold the step in the
* carrier, while the enable and the precharge run at up to 1 ns.
vtick   tick  0     pulse(0 1 295n 25p 25p 0 50p)
rtick   tick  0     1k

.control
set num_threads=1
save v(din) v(vdd) v(gp) v(gn) i(vtx)
tran 25p 700n 0 1n

let vgd = v(gp) - v(gn)
let itx = -i(vtx)
set wr_singlescale
set wr_vecnames
wrdata tx.dat v(din) v(vdd) vgd itx
.endc
.end
