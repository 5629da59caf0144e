* ----------------------------------------------------------------------
* olexa_cmr.spice  centre-tap clamp and ground-step event detector
* ----------------------------------------------------------------------

.subckt olexa_cmr ct en event vdd vss

* ======================================================================
* Clamp
* ======================================================================
* Source followers: at 25 mA the NMOS holds ct above about -0.13 V and
* the PMOS below about vdd - 0.2 V, so ct and the gates stay inside the
* oxide window. The PMOS sits in the vdd well, because a well of its own
* on ct would add its capacitance to the bias loop's output and slow the
* start-up at ss_cold. The gates are decoupled by 4 pF because the
* devices' own gate capacitance kicks them in a fast step.
XMCL   vdd   vcl   ct    vss   sky130_fd_pr__nfet_01v8 W=1200 L=0.15 nf=120 AD=174 AS=174 PD=1234 PS=1234
XMCU   vss   vcu   ct    vdd   sky130_fd_pr__pfet_01v8 W=800 L=0.15 nf=80 AD=116 AS=116 PD=823 PS=823

* clamp gates
* Each gate is a diode of the clamp's own kind (20 uA for the NMOS, 12 uA
* for the PMOS at tt), so the clamp's onset follows its threshold over
* process and temperature and stays clear of ct's level, which is itself
* a detector's gate voltage. The chains are switched at the end that
* keeps each clamp off while disabled, and vcl is held at vss then,
* because the off switch's leakage alone lifts it to 0.36 V and the NMOS
* clamp would pass 67 uA into ct at ff, 125 C, 1.98 V.
XMCE   vdiv  enb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XRCLA  vdiv  vsl   vss   sky130_fd_pr__res_high_po w=1.41 l=200
XRCLS  vsl   vcl   vss   sky130_fd_pr__res_high_po w=1.41 l=30
XMCLD  vcl   vcl   vss   vss   sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMCLO  vcl   enb   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XRCUA  vdd   vhi   vss   sky130_fd_pr__res_high_po w=1.41 l=150
XMCUD  vcu   vcu   vhi   vdd   sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XRCUS  vcu   vsu   vss   sky130_fd_pr__res_high_po w=1.41 l=120
XRCUB  vsu   vdivu vss   sky130_fd_pr__res_high_po w=1.41 l=60
XMCF   vdivu en    vss   vss   sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XCCL1  vcl   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCL2  vcl   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCU1  vcu   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCU2  vcu   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCSL   vsl   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSU   vsu   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ======================================================================
* Event detector
* ======================================================================
* Followers like the clamps, on the chains' taps nearer ct's level and
* loaded by 20k, signal a step once ct falls below 0.1 to 0.2 V or rises
* above 0.9 to 1.3 V, so a step that the clamps carry at a few hundred
* microamperes is flagged as well as a fast one. The upper tap is low
* enough that the flag, and with it the hold, lasts until the loop has
* brought ct back after a positive step at ff, -40 C, 1.98 V, and high
* enough that the hold ends within about 170 ns of a 100 kV/us step at
* ss, 125 C, 1.62 V.
* ct moves at 10 mV/ps in a 100 kV/us step.
XMSL   evln  vsl   ct    vss   sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 AD=4.64 AS=5.8 PD=36.6 PS=45.8
XMSU   evu   vsu   ct    vdd   sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 AD=4.64 AS=5.8 PD=36.6 PS=45.8
XRSL   vdd   evln  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRSU   evu   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16

* event = not evln or evu
XMEI1  evlb  evln  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMEI2  evlb  evln  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEO1  evo   evlb  vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEO2  evn   evu   evo   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEO3  evn   evlb  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEO4  evn   evu   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEB1  event evn   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEB2  event evn   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ======================================================================
* Enable
* ======================================================================
XMEN1  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMEN2  enb   en    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* ======================================================================
* Wire estimates
* ======================================================================
Cwct   ct    vss   30f
Cwev   event vss   10f
Cwvl   vcl   vss   10f
Cwvu   vcu   vss   10f
Cwsl   vsl   vss   5f
Cwsu   vsu   vss   5f

.ends olexa_cmr
