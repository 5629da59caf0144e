* ----------------------------------------------------------------------
* olexa_tx.spice  on-off-keyed LC transmitter
* ----------------------------------------------------------------------

.subckt olexa_tx din en_tx ibias_tx pp pn vdd_tx gnd_tx

* ======================================================================
* Data input and kick
* ======================================================================
* The kick caps take opposite edges on pp and pn, so the charge is
* differential. kp goes through a pass gate where kn goes through an
* inverter, so both edges land within a few ps of each other. k1 is a
* NAND of dq and rsb, so the kick fires again when a restart ends.
XMI1   dinb     din      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 AD=3.48 AS=4.64 PD=13.7 PS=18.3              $ lifts 160 um of quench gate near the rail fast at ss, -40 C
XMI2   dinb     din      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3 AD=2.32 AS=2.32 PD=9.16 PS=9.16               $ opens the quench before the kick
XMI3   dq       dinb     vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 AD=2.32 AS=3.48 PD=9.16 PS=13.7              $ drives 320 um of quench gate
XMI4   dq       dinb     gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2  AD=1.16 AS=2.32 PD=4.58 PS=9.16              $ drives 320 um of quench gate
XMI5   k1       dq       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ kick after the quench opens
XMI5R  k1       rsb      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ restart: k1 high while the tank is below gnd_tx
XMI6   k1       dq       k1s      gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ two in series, each twice the inverter's
XMI6R  k1s      rsb      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ two in series, each twice the inverter's
XMK1   k2       k1       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=4 L=0.15       AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMK2   k2       k1       gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMK3   kn       k2       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 AD=2.32 AS=3.48 PD=9.16 PS=13.7              $ 50 ps edge into the kick cap
XMK4   kn       k2       gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2  AD=1.16 AS=2.32 PD=4.58 PS=9.16              $ 50 ps edge into the kick cap
XMT1   k1       vdd_tx   k1d      gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ pass gate matches one inverter
XMT2   k1       gnd_tx   k1d      vdd_tx  sky130_fd_pr__pfet_01v8 W=4 L=0.15       AD=1.16 AS=1.16 PD=8.58 PS=8.58              $ pass gate matches one inverter
XMK5   kp       k1d      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 AD=2.32 AS=3.48 PD=9.16 PS=13.7              $ 50 ps edge into the kick cap
XMK6   kp       k1d      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2  AD=1.16 AS=2.32 PD=4.58 PS=9.16              $ 50 ps edge into the kick cap
XCK1   kp       pp       sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ sets about the settled amplitude
XCK2   kn       pn       sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ sets about the settled amplitude

* ======================================================================
* Restart after a ground step
* ======================================================================
* A positive ground step draws the barrier's current out of pp and pn
* and pulls them below gnd_tx, the pair cuts off and the tank rings down
* to nothing, which no later event restarts while din stays high. The
* sensors conduct only while pp or pn is a threshold below gnd_tx, never
* at the tank's own swing (0.5 V and up). rs rises at once and falls
* through its 2.5 uA sink some 10 ns after the tank is back, when the
* pair has its bias again; then rsb rises and k1 falls, as at a din edge.
XMRS1  rd       gnd_tx   pp       gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=1        AD=0.145 AS=0.145 PD=1.58 PS=1.58            $ on only with pp a threshold below gnd_tx, about 30 uA
XMRS2  rd       gnd_tx   pn       gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=1        AD=0.145 AS=0.145 PD=1.58 PS=1.58            $ on only with pn a threshold below gnd_tx, about 30 uA
XMRD   rd       rd       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.5        AD=0.29 AS=0.29 PD=2.58 PS=2.58              $ diode for the sensors' 30 uA, rd near 0.2 V while they conduct
XMRM   rs       rd       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.5        AD=0.29 AS=0.29 PD=2.58 PS=2.58              $ 30 uA into rs while a step lasts
XMRK   rs       ibias_tx gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=2        AD=0.145 AS=0.145 PD=1.58 PS=1.58            $ quarter unit, 2.5 uA
XCRS   rs       gnd_tx   sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9   $ about 10 ns of fall with 2.5 uA
XMRI1  rsb      rs       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMRI2  rsb      rs       gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58

* ======================================================================
* Loop blanking
* ======================================================================
* The amplitude loop integrates only from 4 ns after a rising edge to
* the falling edge, so the start and the quench never reach vctl.
XMI9   dlyb     dly      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMI10  dlyb     dly      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMI11  dlyd     dlyb     vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMI12  dlyd     dlyb     gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMI13  intb     dq       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMI14  intb     dlyd     vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMI15  intb     dq       nand     gnd_tx  sky130_fd_pr__nfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMI16  nand     dlyd     gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMI17  int      intb     vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMI18  int      intb     gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XRBL   dq       dly      gnd_tx   sky130_fd_pr__res_high_po w=0.35 l=128   $ 130 kOhm
XCBL   dly      gnd_tx   sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9   $ 4 ns with 130 kOhm

* ======================================================================
* Enable and arming
* ======================================================================
* vctl is set from the source replica from enable until the first rising
* edge of din, then the loop holds it. The NOR latch arms on that edge.
XME1   enb      en_tx    vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XME2   enb      en_tx    gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XME3   enp      enb      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XME4   enp      enb      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XML1   armp     enb      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XML2   armed    pre      armp     vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XML3   armed    enb      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XML4   armed    pre      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XML5   prep     dq       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XML6   pre      armed    prep     vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XML7   pre      dq       gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XML8   pre      armed    gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58
XML9   preb     pre      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58
XML10  preb     pre      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15     AD=0.145 AS=0.145 PD=1.58 PS=1.58

* ======================================================================
* Bias
* ======================================================================
XMB0   ibias_tx ibias_tx gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=2          AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ unit, 10 uA
XMBS   ibias_tx enb      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58              $ mirrors off while disabled
XMB3   cmlo     ibias_tx gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=2          AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ unit, offset string sink
XMB4   pb       ibias_tx gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=4 L=2          AD=1.16 AS=1.16 PD=8.58 PS=8.58              $ two units
XMB5   vnom     ibias_tx gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2     AD=1.16 AS=2.32 PD=4.58 PS=9.16              $ four units
XMB6   pf       ibias_tx gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=4 L=2          AD=1.16 AS=1.16 PD=8.58 PS=8.58              $ two units
XMP0   pb       pb       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4    AD=4.64 AS=6.96 PD=17.2 PS=25.7              $ 20 uA
XMPS   pb       enp      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58              $ mirrors off while disabled
XMP1   cmhi     pb       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2    AD=2.32 AS=4.64 PD=8.58 PS=17.2              $ unit, offset string source
XMP3   vnom     vnom     vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2   AD=1.16 AS=2.32 PD=4.58 PS=9.16              $ replica of a loop share, 1/2.2: 465 uA in all at vnom
XMPF   pf       pf       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2   AD=1.16 AS=2.32 PD=4.58 PS=9.16              $ replica of a floor source, 1/7.25
XMPG   pf       enp      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58              $ floor off while disabled

* ======================================================================
* Oscillator
* ======================================================================
* The NMOS pair has grounded sources and the PMOS sources feed the tank
* from above, because a complementary pair leaves no headroom for a tail
* at ss, -40 C, 1.62 V. The quench holds pp and pn together while din is
* low and the current keeps flowing, so the tank's common mode moves only
* by what the oscillation itself shifts.
XMN1   pp       pn       cs       gnd_tx  sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 AD=17.4 AS=18.8 PD=67 PS=72.5                $ moderate inversion at 200 uA
XMN2   pn       pp       cs       gnd_tx  sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 AD=17.4 AS=18.8 PD=67 PS=72.5                $ moderate inversion at 200 uA
XMCL   cs       vcl      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 AD=3.48 AS=4.35 PD=13.4 PS=16.7               $ triode at 0.6 mA, limits the pair near 1.2 mA in a ground step
XMCD   vcl      vcl      gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15    AD=0.122 AS=0.122 PD=1.42 PS=1.42            $ one part in 57 of the limiter, 21 uA
XMCB   vcl      pb       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4    AD=4.64 AS=6.96 PD=17.2 PS=25.7              $ two units into the limiter's diode
XMF1   pp       pf       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=58 L=0.5 nf=14 AD=8.41 AS=9.61 PD=33.1 PS=37.8              $ floor, 145 uA, near the start threshold at ff, -40 C
XMF2   pn       pf       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=58 L=0.5 nf=14 AD=8.41 AS=9.61 PD=33.1 PS=37.8              $ floor, 145 uA, near the start threshold at ff, -40 C
XMS1   pp       tg       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=35 L=0.5 nf=7  AD=4.35 AS=7.25 PD=16.7 PS=27.9              $ loop share, 88 uA at vnom
XMS2   pn       tg       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=35 L=0.5 nf=7  AD=4.35 AS=7.25 PD=16.7 PS=27.9              $ loop share, 88 uA at vnom
XMEP   tg       enb      vctl     vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEN   tg       enp      vctl     gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEG   tg       enp      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=1 L=0.15       AD=0.29 AS=0.29 PD=2.58 PS=2.58              $ loop share off while disabled
XMQ    pp       dinb     pn       gnd_tx  sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 AD=23.2 AS=24.6 PD=89.3 PS=94.9              $ quench, holds the pair off at ss, -40 C
XMQP   pp       dq       pn       vdd_tx  sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=32 AD=23.2 AS=24.6 PD=89.3 PS=94.9              $ cancels the NMOS gate charge
XCT    pp       pn       sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5   $ 2.4 GHz with the primary and the devices, read at a converged time step

* ======================================================================
* Amplitude detector
* ======================================================================
* The detector pair sees the tank through 1 pF, the replica pair sits
* at cm plus and minus the string's offset. Both share one tail, so the
* split of its current compares I0(A/nUT) with cosh(Voff/nUT), which
* balances near A = 1.4 Voff at any temperature. The pairs run all the
* time, so x and y are settled when a burst starts.
XMD1   x        gd1      s        gnd_tx  sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4    AD=5.8 AS=8.7 PD=21.2 PS=31.7                $ weak inversion at 2.5 uA
XMD2   x        gd2      s        gnd_tx  sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4    AD=5.8 AS=8.7 PD=21.2 PS=31.7                $ weak inversion at 2.5 uA
XMR1   y        cmhi     s        gnd_tx  sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4    AD=5.8 AS=8.7 PD=21.2 PS=31.7                $ matches the detector pair
XMR2   y        cmlo     s        gnd_tx  sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4    AD=5.8 AS=8.7 PD=21.2 PS=31.7                $ matches the detector pair
XMBT   s        ibias_tx gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=2          AD=0.58 AS=0.58 PD=4.58 PS=4.58              $ unit, runs between bursts too
XCC1   pp       gd1      sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, ten times the gate
XCC2   pn       gd2      sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, ten times the gate
XRG1   gd1      cm       gnd_tx   sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm, a kick's offset gone in 5 ns
XRG2   gd2      cm       gnd_tx   sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm, a kick's offset gone in 5 ns
XRO1   cmhi     cm       gnd_tx   sky130_fd_pr__res_high_po w=1 l=10    $ sets the amplitude; high enough that the carrier holds at ss_hot
XRO2   cm       cmlo     gnd_tx   sky130_fd_pr__res_high_po w=1 l=10    $ sets the amplitude; high enough that the carrier holds at ss_hot
XRM1   vdd_tx   cm       gnd_tx   sky130_fd_pr__res_high_po w=0.35 l=96    $ cm at half of vdd_tx
XRM2   cm       gnd_tx   gnd_tx   sky130_fd_pr__res_high_po w=0.35 l=96    $ cm at half of vdd_tx

* ======================================================================
* Integrator
* ======================================================================
* The resistor in series with the integrating cap adds a proportional
* path, which damps the loop against the envelope's own integration.
* Between bursts the output mirrors' gates are cut from x and z and
* held off, so vctl holds its charge.
XMX    x        x        vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2  AD=2.32 AS=4.64 PD=8.58 PS=17.2              $ weak inversion, x well above s
XMY    y        y        vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2  AD=2.32 AS=4.64 PD=8.58 PS=17.2              $ weak inversion, y well above s
XMYO   z        y        vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2  AD=2.32 AS=4.64 PD=8.58 PS=17.2
XMZ    z        z        gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=1 L=1          AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMXO   vctl     gx       vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=4 L=0.5        AD=1.16 AS=1.16 PD=8.58 PS=8.58              $ a quarter of the detector share into vctl
XMZO   vctl     gz       gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.42 L=1.68    AD=0.122 AS=0.122 PD=1.42 PS=1.42            $ a quarter of the replica share out of vctl
XMGX1  x        int      gx       gnd_tx  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15    AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMGX2  x        intb     gx       vdd_tx  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15    AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMGX3  gx       int      vdd_tx   vdd_tx  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15    AD=0.122 AS=0.122 PD=1.42 PS=1.42            $ off between bursts
XMGZ1  z        int      gz       gnd_tx  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15    AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMGZ2  z        intb     gz       vdd_tx  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15    AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMGZ3  gz       intb     gnd_tx   gnd_tx  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15    AD=0.122 AS=0.122 PD=1.42 PS=1.42            $ off between bursts
XMPR   vctl     preb     vnom     vdd_tx  sky130_fd_pr__pfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMPN   vctl     pre      vnom     gnd_tx  sky130_fd_pr__nfet_01v8 W=2 L=0.15       AD=0.58 AS=0.58 PD=4.58 PS=4.58
XRZ    vctl     vci      gnd_tx   sky130_fd_pr__res_high_po w=0.35 l=38   $ 40 kOhm, proportional path, zero at 8 MHz
XCI    vci      gnd_tx   sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF

* ======================================================================
* Wire estimates
* ======================================================================
Cwpp   pp       gnd_tx   8f
Cwpn   pn       gnd_tx   8f
Cwk    kp       gnd_tx   3f
Cwkn   kn       gnd_tx   3f
Cwq    dq       gnd_tx   5f
Cwqb   dinb     gnd_tx   5f
Cwctl  vctl     gnd_tx   3f
Cwtg   tg       gnd_tx   5f

.ends olexa_tx
