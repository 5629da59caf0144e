* ----------------------------------------------------------------------
* olexa_cmr.spice  centre-tap clamp and ground-step event detector
* ----------------------------------------------------------------------

.subckt olexa_cmr ct ib_ota en event vdd vss

* extra centre-tap capacitance
XCTX1  ct    vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCTX2  ct    vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ======================================================================
* Clamp
* ======================================================================
* Source followers off a divider of vdd (120k, so that the gate
* capacitors settle within a microsecond of enable): the NMOS feeds ct from vdd when
* it falls toward -0.3 V, the PMOS (in its own well at ct) sinks when ct
* rises toward vdd + 0.3 V. Both are off by a few hundred mV in normal
* operation, and their gates are decoupled because the devices' own
* gate capacitance kicks them in a fast step.
XMCL   vdd   vcll  ct    vss   sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 AD=58 AS=58 PD=412 PS=412
XMCU   vss   vclu  ct    ct    sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=40 AD=58 AS=58 PD=412 PS=412
XMCE   vdiv  enb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XRCL1  vdiv  vcd1  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL2  vcd1  vcd2  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL3  vcd2  vcd3  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL4  vcd3  vcd4  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL5  vcd4  vcd5  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL6  vcd5  vcd6  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL7  vcd6  vcd7  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL8  vcd7  vcd8  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL9  vcd8  vcd9  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL10 vcd9  vcd10 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL11 vcd10 vcd11 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL12 vcd11 vcd12 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL13 vcd12 vcd13 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL14 vcd13 vclu  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL15 vclu  vsel  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL16 vsel  vcll  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL17 vcll  vseu  vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL18 vseu  vcd18 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL19 vcd18 vcd19 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL20 vcd19 vcd20 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL21 vcd20 vcd21 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL22 vcd21 vcd22 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL23 vcd22 vcd23 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRCL24 vcd23 vss   vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
* 4 pF each, against about 0.5 pF of clamp gate
XCCL1  vcll  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCL2  vcll  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCU1  vclu  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCU2  vclu  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCSL   vsel  vss   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCSU   vseu  vss   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ======================================================================
* Event detector
* ======================================================================
* fast steps
* Small followers, biased about 0.15 V nearer ct's level than the clamps
* and loaded by 60k, signal a step once ct moves about 0.4 V. ct moves at
* 10 mV/ps in a 100 kV/us step.
XMSL   evln  vsel  ct    vss   sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 AD=1.16 AS=2.32 PD=9.16 PS=18.3
XMSU   evu   vseu  ct    ct    sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 AD=1.16 AS=2.32 PD=9.16 PS=18.3
XRSL1  vdd   rsl1  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRSL2  rsl1  rsl2  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRSL3  rsl2  evln  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRSU1  evu   rsu1  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRSU2  rsu1  rsu2  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRSU3  rsu2  vss   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16

* slow steps
* The OTA holds ct within about 25 mV against the 25 uA of a 0.1 kV/us
* step, so a window of about 17 mV on ct against its own level (ctl,
* 200k into 1 pF, 0.2 us) flags every step the OTA cannot follow
* exactly. Wide NMOS followers at 1 uA shift both inputs down for the
* PMOS pairs, and pair widths of 3:2 in weak inversion set the window.
XRLP1  ct    rl1   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP2  rl1   rl2   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP3  rl2   rl3   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP4  rl3   rl4   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP5  rl4   rl5   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP6  rl5   rl6   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP7  rl6   rl7   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP8  rl7   rl8   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP9  rl8   rl9   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRLP10 rl9   ctl   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XCLP   ctl   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

XMWN1  nbw   ib_ota vdd  vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMWN2  nbw   nbw   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMFA   vdd   ct    sa    vss   sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 AD=5.8 AS=7.25 PD=44 PS=55
XMFB   vdd   ctl   sb    vss   sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 AD=5.8 AS=7.25 PD=44 PS=55
XMFC   sa    nbw   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMFD   sb    nbw   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* wo1 rises when ct is above ctl by the window
XMWT1  wt1   ib_ota vdd  vdd   sky130_fd_pr__pfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.6 PS=20.6
XMWA1  wd1   sa    wt1   vdd   sky130_fd_pr__pfet_01v8 W=30 L=0.3 nf=6 AD=4.35 AS=5.22 PD=33 PS=39.6
XMWB1  wo1   sb    wt1   vdd   sky130_fd_pr__pfet_01v8 W=20 L=0.3 nf=4 AD=2.9 AS=4.35 PD=22 PS=33
XMWC1  wd1   wd1   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMWD1  wo1   wd1   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* wo2 rises when ct is below ctl by the window
XMWT2  wt2   ib_ota vdd  vdd   sky130_fd_pr__pfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.6 PS=20.6
XMWA2  wo2   sa    wt2   vdd   sky130_fd_pr__pfet_01v8 W=20 L=0.3 nf=4 AD=2.9 AS=4.35 PD=22 PS=33
XMWB2  wd2   sb    wt2   vdd   sky130_fd_pr__pfet_01v8 W=30 L=0.3 nf=6 AD=4.35 AS=5.22 PD=33 PS=39.6
XMWC2  wd2   wd2   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMWD2  wo2   wd2   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* event = not evln or evu or wo1 or wo2
XMEI1  evlb  evln  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMEI2  evlb  evln  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEO1  evo   evlb  vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEO2  evf   evu   evo   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEO3  evf   evlb  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEO4  evf   evu   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEW1  ewo   wo1   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEW2  evw   wo2   ewo   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEW3  evw   wo1   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEW4  evw   wo2   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEB1  event evf   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEB2  event evw   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMEB3  event evf   evs   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMEB4  evs   evw   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ======================================================================
* Enable
* ======================================================================
XMEN1  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMEN2  enb   en    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* comparators idle while the bias is off
XMEN3  wo1   enb   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMEN4  wo2   enb   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
*   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* ======================================================================
* Wire estimates
* ======================================================================
Cwct   ct    vss   30f
Cwwo   wo1   vss   5f
Cwwp   wo2   vss   5f
Cwev   event vss   10f
Cwvl   vcll  vss   10f
Cwvu   vclu  vss   10f

.ends olexa_cmr
