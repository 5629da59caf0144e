* ----------------------------------------------------------------------
* olexa_slicer.spice  comparator with trim and threshold DAC
* ----------------------------------------------------------------------

.subckt olexa_slicer inp inn dp ct ctr code0 code1 code2 code3 code4 code5 half
+ tcode0 tcode1 tcode2 tcode3 cmp ib_cmp ib_dac vdd vss

* ======================================================================
* Preamplifier
* ======================================================================
* 20 uA in, 40 uA tail
XM1     ib_cmp ib_cmp vss vss   sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM2     ptail ib_cmp vss  vss   sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* inn on the diode side, so pre rises as inp falls (dp below dn)
XM3     pdio  inn   ptail vss   sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM4     pre   inp   ptail vss   sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM5     pdio  pdio  vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM6     pre   pdio  vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* ======================================================================
* Output inverters
* ======================================================================
XM7     pre_b pre   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM8     pre_b pre   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM9     cmp   pre_b vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM10    cmp   pre_b vss   vss   sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ======================================================================
* DAC reference
* ======================================================================
* The PMOS unit is one 1.5 um by 2 um finger, about 140 nA at tt, and
* the NMOS unit of the gate share is two PMOS units on a 0.5 um by 4 um
* finger. The diodes carry many units because they charge every cell's
* gate after enable and must settle before the search starts.
* Multi-unit devices are m copies of one finger with mult at the same
* count. The kit then scales the corner threshold shift by the finger's
* width, as for the single fingers, and draws one mismatch term of the
* spread of m independent fingers; written with nf, the low bits came
* out 0.5 of a step weak at the major carries at ss.
XM11   ib_dac   ib_dac   vss      vss  sky130_fd_pr__nfet_01v8 W=4     L=2    AD=1.16  AS=1.16  PD=8.58  PS=8.58                  $ I_dac, 10 uA at tt
XM12   pref     ib_dac   vss      vss  sky130_fd_pr__nfet_01v8 W=16    L=2    AD=4.64  AS=4.64  PD=32.6  PS=32.6                  $ 40 uA
XM13   pref     pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=314 mult=314
XM14   nref     pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=64 mult=64
XM15   nref     nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58  m=32 mult=32

* ======================================================================
* Midscale
* ======================================================================
* Code 32 must leave dp and the centre tap where they were, so 32 dp
* cells' worth leaves dp and 32 NMOS units flow into ct, to return
* through the code sinks. The ctr sink returns the same current from the
* relief cells, so the OTA carries no trim current; it need not match.
XM16   dp       nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58  m=8 mult=8
XM17   ct       pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=64 mult=64
XM18   ctr      ib_dac   vss      vss  sky130_fd_pr__nfet_01v8 W=3.6   L=2    AD=1.04  AS=1.04  PD=7.78  PS=7.78                  $ about 64 PMOS units

* ======================================================================
* Trim cells
* ======================================================================
* A step is one NMOS unit sunk from ct and one 1.5 um by 4 um PMOS cell
* (about half a unit) sourced into dp. The ct sink pulls the main pair's
* gates below the replica's through the 500 Ohm centre-tap resistor, so
* its share at dp follows gm times R_L as a threshold-voltage offset does
* (0.84 of the 1.89 mV step at tt). The dp share covers load and path
* offsets, which stay flat. Two PMOS units into ctr return the sink's
* current, so the OTA output current stays the same at every code. Every
* source steers to its node or to a rail, so it never leaves saturation.

* bit 0
XIC0P  code0_b  code0    vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIC0N  code0_b  code0    vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTC0P  code0_t  code0_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTC0N  code0_t  code0_b  vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDC0   code0_d  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=4    AD=0.435 AS=0.435 PD=3.58  PS=3.58
XKC0   code0_k  nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58
XRC0   code0_r  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=2 mult=2
XSDC0  dp       code0_b  code0_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDC0  vss      code0_t  code0_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSKC0  ct       code0_t  code0_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXKC0  vdd      code0_b  code0_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSRC0  ctr      code0_b  code0_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXRC0  vss      code0_t  code0_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* bit 1
XIC1P  code1_b  code1    vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIC1N  code1_b  code1    vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTC1P  code1_t  code1_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTC1N  code1_t  code1_b  vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDC1   code1_d  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=4    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=2 mult=2
XKC1   code1_k  nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58  m=2 mult=2
XRC1   code1_r  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=4 mult=4
XSDC1  dp       code1_b  code1_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDC1  vss      code1_t  code1_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSKC1  ct       code1_t  code1_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXKC1  vdd      code1_b  code1_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSRC1  ctr      code1_b  code1_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXRC1  vss      code1_t  code1_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* bit 2
XIC2P  code2_b  code2    vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIC2N  code2_b  code2    vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTC2P  code2_t  code2_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTC2N  code2_t  code2_b  vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDC2   code2_d  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=4    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=4 mult=4
XKC2   code2_k  nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58  m=4 mult=4
XRC2   code2_r  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=8 mult=8
XSDC2  dp       code2_b  code2_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDC2  vss      code2_t  code2_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSKC2  ct       code2_t  code2_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXKC2  vdd      code2_b  code2_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSRC2  ctr      code2_b  code2_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXRC2  vss      code2_t  code2_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* bit 3
XIC3P  code3_b  code3    vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIC3N  code3_b  code3    vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTC3P  code3_t  code3_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTC3N  code3_t  code3_b  vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDC3   code3_d  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=4    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=8 mult=8
XKC3   code3_k  nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58  m=8 mult=8
XRC3   code3_r  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=16 mult=16
XSDC3  dp       code3_b  code3_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDC3  vss      code3_t  code3_d  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSKC3  ct       code3_t  code3_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXKC3  vdd      code3_b  code3_k  vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSRC3  ctr      code3_b  code3_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXRC3  vss      code3_t  code3_r  vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* bit 4
XIC4P  code4_b  code4    vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIC4N  code4_b  code4    vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTC4P  code4_t  code4_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTC4N  code4_t  code4_b  vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDC4   code4_d  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=4    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=16 mult=16
XKC4   code4_k  nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58  m=16 mult=16
XRC4   code4_r  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=32 mult=32
XSDC4  dp       code4_b  code4_d  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XXDC4  vss      code4_t  code4_d  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XSKC4  ct       code4_t  code4_k  vss  sky130_fd_pr__nfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XXKC4  vdd      code4_b  code4_k  vss  sky130_fd_pr__nfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XSRC4  ctr      code4_b  code4_r  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XXRC4  vss      code4_t  code4_r  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58

* bit 5
XIC5P  code5_b  code5    vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIC5N  code5_b  code5    vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTC5P  code5_t  code5_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTC5N  code5_t  code5_b  vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDC5   code5_d  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=4    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=32 mult=32
XKC5   code5_k  nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=4    AD=0.145 AS=0.145 PD=1.58  PS=1.58  m=32 mult=32
XRC5   code5_r  pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=64 mult=64
XSDC5  dp       code5_b  code5_d  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XXDC5  vss      code5_t  code5_d  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XSKC5  ct       code5_t  code5_k  vss  sky130_fd_pr__nfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XXKC5  vdd      code5_b  code5_k  vss  sky130_fd_pr__nfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XSRC5  ctr      code5_b  code5_r  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58
XXRC5  vss      code5_t  code5_r  vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 AD=0.29  AS=0.29  PD=2.58  PS=2.58

* half step, units of twice the length
XIHP   half_b   half     vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIHN   half_b   half     vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTHP   half_t   half_b   vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTHN   half_t   half_b   vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDH    half_d   pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=8    AD=0.435 AS=0.435 PD=3.58  PS=3.58
XKH    half_k   nref     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=8    AD=0.145 AS=0.145 PD=1.58  PS=1.58
XRH    half_r   pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58
XSDH   dp       half_b   half_d   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDH   vss      half_t   half_d   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSKH   ct       half_t   half_k   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXKH   vdd      half_b   half_k   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XSRH   ctr      half_b   half_r   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXRH   vss      half_t   half_r   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* ======================================================================
* Threshold cells
* ======================================================================
* dp only, three PMOS units a step (2 mV at tt), so the threshold stays
* a fixed voltage at dp.

* threshold bit 0
XIT0P  tcode0_b tcode0   vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIT0N  tcode0_b tcode0   vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTT0P  tcode0_t tcode0_b vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTT0N  tcode0_t tcode0_b vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDT0   tcode0_d pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=3 mult=3
XSDT0  dp       tcode0_b tcode0_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDT0  vss      tcode0_t tcode0_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* threshold bit 1
XIT1P  tcode1_b tcode1   vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIT1N  tcode1_b tcode1   vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTT1P  tcode1_t tcode1_b vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTT1N  tcode1_t tcode1_b vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDT1   tcode1_d pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=6 mult=6
XSDT1  dp       tcode1_b tcode1_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDT1  vss      tcode1_t tcode1_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* threshold bit 2
XIT2P  tcode2_b tcode2   vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIT2N  tcode2_b tcode2   vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTT2P  tcode2_t tcode2_b vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTT2N  tcode2_t tcode2_b vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDT2   tcode2_d pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=12 mult=12
XSDT2  dp       tcode2_b tcode2_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDT2  vss      tcode2_t tcode2_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* threshold bit 3
XIT3P  tcode3_b tcode3   vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XIT3N  tcode3_b tcode3   vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XTT3P  tcode3_t tcode3_b vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 AD=0.244 AS=0.244 PD=2.26  PS=2.26
XTT3N  tcode3_t tcode3_b vss      vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XDT3   tcode3_d pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=2    AD=0.435 AS=0.435 PD=3.58  PS=3.58  m=24 mult=24
XSDT3  dp       tcode3_b tcode3_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42
XXDT3  vss      tcode3_t tcode3_d vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 AD=0.122 AS=0.122 PD=1.42  PS=1.42

* ======================================================================
* Wire estimates
* ======================================================================
Cwpre  pre   vss   2f
Cwref  pref  vss   10f
Cwcmp  cmp   vss   5f

.ends olexa_slicer
