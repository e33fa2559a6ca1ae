* ==============================================================================
* menc.spice          glitch-free Manchester encoder
* ==============================================================================

* ------------------------------------------------------------------------------
* static latch, transparent while en is high, inverting
* ------------------------------------------------------------------------------
.subckt menc_latch d qb en enb VDD VSS
Xtn d en  x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtp d enb x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xip qb x VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xin qb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper, clocked so the pass gate never fights it
Xkp1 kp qb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkp2 x  en  kp  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkn2 x  enb kn  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkn1 kn qb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends menc_latch

* ------------------------------------------------------------------------------
* encoder
* ------------------------------------------------------------------------------
.subckt menc d ck1g m VDD VSS

* ---- local clock phases ----
* ck comes through an always-on pass gate sized to match the delay of the
* inverter that makes ckb, so both phases of the mux switch together
Xcap ckb ck1g VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18
Xcan ckb ck1g VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctn ck1g VDD ck VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xctp ck1g VSS ck VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38

* ---- d on the falling edge, half a bit early ----
Xfm d  fm ck ckb VDD VSS menc_latch
Xfs fm dn ckb ck VDD VSS menc_latch

* ---- d on the rising edge ----
Xrm d  rm ckb ck VDD VSS menc_latch
Xrs rm dr ck ckb VDD VSS menc_latch
Xrip drb dr VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xrin drb dr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- pass-gate mux on ck1g ----
* dn is selected while ck1g is high, drb while it is low. Each is settled half a
* bit before its pass gate opens, so m moves only on ck1g's edges.
Xan dn  ck  sel VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xap dn  ckb sel VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbn drb ckb sel VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbp drb ck  sel VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- output, into txdrv's first stage ----
* The wide pull-down offsets the slower rise of sel through the pass gates,
* which would otherwise stretch every high symbol by about 30 ps.
Xmp m sel VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn m sel VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* ---- wire estimates ----
* clock phases across six cells, 30 um of met1
Cwck  ck  VSS 3f
Cwckb ckb VSS 3f
* m to txdrv, 20 um
Cwm   m   VSS 2f

.ends menc
