* ----------------------------------------------------------------------
* olexa_buf.spice  output hold, ready gate and driver into 1 pF
* ----------------------------------------------------------------------

.subckt olexa_buf cmp ready event dout vdd vss

* ======================================================================
* Output hold
* ======================================================================
* The event discharges hstr at once, and 340k into 0.45 pF recharge it
* about 100 ns after the event ends. The event itself lasts until the
* bias loop has brought ct back, so hold covers the recovery.
XMHD   hstr  event vss   vss   sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XRH    vdd   hstr  vss   sky130_fd_pr__res_high_po w=0.35 l=325.72
XCH    hstr  vss   sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMH1   hstrb hstr  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMH2   hstrb hstr  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* hold = event or hstrb
XMH3   hn1   event vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMH4   holdb hstrb hn1   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMH5   holdb event vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMH6   holdb hstrb vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMH7   hold  holdb vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMH8   hold  holdb vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* data delay
* cmp reaches the latch about 0.3 ns late, so that a ground step's
* event closes the latch before the detector's own response gets there.
XMD1   cmd1  cmp   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XMD2   cmd1  cmp   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMD3   cmd2  cmd1  vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XMD4   cmd2  cmd1  vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMD5   cmd3  cmd2  vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XMD6   cmd3  cmd2  vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMD7   cmd   cmd3  vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XMD8   cmd   cmd3  vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XCD1   cmd1  vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD2   cmd2  vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCD3   cmd3  vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* latch, transparent while hold is low
XML1   cmd   holdb cmpl  vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XML2   cmd   hold  cmpl  vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XML3   cmplb cmpl  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XML4   cmplb cmpl  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XML5   kp    cmplb vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XML6   cmpl  holdb kp    vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XML7   cmpl  hold  kn    vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XML8   kn    cmplb vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* ======================================================================
* Ready gate and driver
* ======================================================================
* dout stays low until ready, so a gate driver never sees the search
XM1    gate_b cmpl  vdd   vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM2    gate_b ready vdd   vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM3    gate_b cmpl  stack vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM4    stack ready  vss   vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* tapered chain, about four per stage
XM5    drv1  gate_b vdd   vdd  sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM6    drv1  gate_b vss   vss  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XM7    drv2  drv1  vdd   vdd   sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 AD=1.74 AS=3.48 PD=13.2 PS=26.3
XM8    drv2  drv1  vss   vss   sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3 AD=0.87 AS=1.16 PD=6.6 PS=9.2
* last stage, about 0.2 ns into 1 pF
XM9    dout  drv2  vdd   vdd   sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 AD=6.96 AS=8.7 PD=55 PS=66
XM10   dout  drv2  vss   vss   sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 AD=3.48 AS=5.22 PD=27.5 PS=41.3

* wire estimates
Cwgate gate_b vss  2f
Cwcmpl cmpl  vss   2f
Cwdrv  drv2  vss   10f

.ends olexa_buf
