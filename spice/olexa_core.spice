* ----------------------------------------------------------------------
* olexa_core.spice  envelope detector, replica and bias loop
* ----------------------------------------------------------------------

.subckt olexa_core gp gn ct ctr dp dn ib_ota ib_ref en loop_out loop_in vdd vss

* ======================================================================
* Main detector
* ======================================================================
* 32 fingers of 5 um: IC about 0.25 at 50 uA, sized for matching (the
* main and replica pairs set det_offset) now that the cascode hides
* their drains from dp.
XM1    dpx   gp    vss   vss   sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 AD=23.2 AS=24.6 PD=180 PS=190
XM2    dpx   gn    vss   vss   sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 AD=23.2 AS=24.6 PD=180 PS=190
* Cascode: without it the pair's own output resistance (about 14k) sits
* across R_L, cuts the swing by a quarter and makes the DAC step follow
* the transistor corner. It also hides the pair's drains from dp.
XM15   dp    vcas  dpx   vss   sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 AD=5.8 AS=6.5 PD=45 PS=50
* Four 5 kOhm segments, two in parallel by two in series: the value of
* one segment at four times its area, which halves the load mismatch.
XRL1A  vdd   dpm   vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL1B  vdd   dpm   vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL1C  dpm   dp    vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL1D  dpm   dp    vss   sky130_fd_pr__res_high_po w=1.41 l=20.5

* ======================================================================
* Replica detector
* ======================================================================
* same as the main pair, never sees the carrier
XM3    dnx   ctr   vss   vss   sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 AD=23.2 AS=24.6 PD=180 PS=190
XM4    dnx   ctr   vss   vss   sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 AD=23.2 AS=24.6 PD=180 PS=190
XM16   dn    vcas  dnx   vss   sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 AD=5.8 AS=6.5 PD=45 PS=50
XRL2A  vdd   dnm   vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL2B  vdd   dnm   vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL2C  dnm   dn    vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL2D  dnm   dn    vss   sky130_fd_pr__res_high_po w=1.41 l=20.5

* ======================================================================
* Reference branch
* ======================================================================
* Two load segments against 50 uA from ib_ref, and a divider of twice the
* impedance, so the loop sets the replica to exactly twice ib_ref.
XRR1   vdd   rr1   vss   sky130_fd_pr__res_high_po w=1.41 l=20.5
XRR2   rr1   ib_ref vss  sky130_fd_pr__res_high_po w=1.41 l=20.5

* ======================================================================
* Sense dividers
* ======================================================================
* Taps at 0.4 of the node: 120k over 80k from dp and dn (20k segments),
* 240k over 160k from the reference. The low ratio leaves the OTA tail
* 0.3 V at ss, -40 C, 1.62 V. The MIM pairs (2:3, as the resistors) keep
* the taps flat above the loop's unity gain. The dp divider only matches
* the dc load of dn; its tap drives nothing, so it has no MIM pair, which
* would add 24 fF to the detector output pole.
XRDP1  dp    dpa   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP2  dpa   dpb   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP3  dpb   dpc   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP4  dpc   dpd   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP5  dpd   dpe   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP6  dpe   tapp  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP7  tapp  dpf   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP8  dpf   dpg   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP9  dpg   dph   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDP10 dph   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16

XRDN1  dn    dna   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN2  dna   dnb   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN3  dnb   dnc   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN4  dnc   dnd   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN5  dnd   dne   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN6  dne   loop_out vss sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN7  loop_out dnf   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN8  dnf   dng   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN9  dng   dnh   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDN10 dnh   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XCDN1  dn    loop_out sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDN2  loop_out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=6

XRDR1  ib_ref rra  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR2  rra   rrb   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR3  rrb   rrc   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR4  rrc   rrd   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR5  rrd   rre   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR6  rre   rrf   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR7  rrf   rrg   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR8  rrg   rrh   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR9  rrh   rri   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR10 rri   rrj   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR11 rrj   rrk   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR12 rrk   tapr  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR13 tapr  rrm   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR14 rrm   rrn   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR15 rrn   rro   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR16 rro   rrp   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR17 rrp   rrq   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR18 rrq   rrr   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR19 rrr   rrs   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRDR20 rrs   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XCDR1  ib_ref tapr sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDR2  tapr  vss   sky130_fd_pr__cap_mim_m3_1 w=4 l=6

* ======================================================================
* Bias loop OTA
* ======================================================================
* PMOS input, because the taps sit near 0.5 V and ct must reach 0.25 V.
* Short PMOS channels: the long-channel pfet needs 1.3 V of gate drive at
* ss, -40 C, which leaves no room for the tail at 1.62 V.
* ib_ota arrives as a sink current on the PMOS diode; the tail is three
* times it, for slewing the 2 pF at ct after enable. The mirror is 0.5 um
* long, because at 0.15 um drain-induced barrier lowering between the
* diode's and the tail's drain voltages moves the tail tenfold over the
* corners.
XM5    ib_ota ib_ota vdd vdd  sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XM6    tail  ib_ota vdd  vdd  sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=6 AD=4.35 AS=5.8 PD=31.74 PS=42.32
XM7    mir   loop_in tail vdd  sky130_fd_pr__pfet_01v8 W=20 L=0.15 AD=5.8 AS=5.8 PD=40.6 PS=40.6
XM8    ct    tapr  tail  vdd   sky130_fd_pr__pfet_01v8 W=20 L=0.15 AD=5.8 AS=5.8 PD=40.6 PS=40.6
* Mirror load sized so that mir sits within about 90 mV of ct, itself a
* detector gate voltage, at every corner: the short input pair then sees
* equal drain voltages and the OTA's offset stays under 20 mV.
XM9    mir   mir   vss   vss   sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74
XM10   ct    mir   vss   vss   sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74

* cascode bias
* A diode plus 40k gives the pairs about 0.25 V across them at every
* corner, because the diode's Vgs follows the cascode's.
XM17   vcas  ib_ota vdd  vdd   sky130_fd_pr__pfet_01v8 W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XRCS1  vcas  vcs1  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XRCS2  vcs1  vcs2  vss   sky130_fd_pr__res_high_po w=0.35 l=19.16
XM18   vcs2  vcs2  vss   vss   sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ======================================================================
* Centre tap
* ======================================================================
* The OTA drives the coupler's centre tap (ct) directly, so current that
* a ground step or the carrier's common mode drives into ct returns to
* the OTA and moves the main and replica gates together. The 2 pF MIM
* grounds the carrier's common mode at ct, and the 500 Ohm with the
* replica's own gate capacitance keeps it off the replica gates (ctr).
* The trim's gate share is a floating current from ctr to ct through the
* resistor, so it sets the main gates below the replica's whichever node
* the OTA drives. The main pair's gate charge at each envelope edge now
* returns to the OTA without crossing the resistor.
XRCT   ctr   ct    vss   sky130_fd_pr__res_high_po w=2.85 l=3.2
XCCT   ct    vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCR   ctr   vss   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ======================================================================
* Enable
* ======================================================================
XM11   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM12   enb   en    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* hold ct and ctr at vss while disabled, so the pairs start from cut-off
XM13   ct    enb   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM14   ctr   enb   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends olexa_core
