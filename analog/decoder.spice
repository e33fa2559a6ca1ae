* ==============================================================================
* decoder.spice       Manchester decoder with calibrated delay line
* ==============================================================================
*
* Junctions are one finger with 0.29 um diffusion (ad = as = 0.29 w, pd = ps = 2 w + 0.58).
* Table references are to doc/devtables-tt.txt.

* ---- gates ----

.subckt dec_inv a y VDD VSS wn=0.42 wp=0.84
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_inv

.subckt dec_nand2 a b y VDD VSS wn=0.84 wp=0.84
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA y a x VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB x b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_nand2

.subckt dec_nand3 a b c y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA y a x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB x1 b x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC x2 c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_nand3

.subckt dec_nand4 a b c d y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD y d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA y a x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB x1 b x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC x2 c x3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND x3 d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_nand4

.subckt dec_nor2 a b y VDD VSS wn=0.42 wp=1.68
XMPA x a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB y b x VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_nor2

.subckt dec_nor3 a b c y VDD VSS
XMPA x1 a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB x2 b x1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC y c x2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_nor3

* Long-channel inverter, weak and slow, for the latch keeper and the hold-age chain.
.subckt dec_inv_slow a y VDD VSS l=0.8
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_inv_slow

* Enable devices sit next to the output, so a disabled branch's input cannot kick the line.
* The pfets are three times the nfets, so l0's rising and falling delays agree within 1 ps.
.subckt dec_tinv a en enb y VDD VSS
XMPI xp a VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
XMPE y enb xp VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
XMNE y en xn VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMNI xn a VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
.ends dec_tinv

* ---- bias ----

* Beta multiplier, K = 4, about 62 uA a branch at tt. The 16 um pfets run at 3.9 uA/um, so VSG
* is about 1.2 V (section 1, L = 0.5 um).
.subckt dec_bias vbn vbp VDD VSS
XM1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 vbp vbn ns VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR ns VSS VSS sky130_fd_pr__res_high_po w=0.69 l=4.5
XM3 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up: st stays high until M1 conducts, and pulls vbp down while it is
XS1 st VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 st vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 vbp st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_bias

* ---- delay stage ----

* Current-starved inverter. The sources mirror 3x a bias branch (about 190 uA). The switches
* carry about three times that at full gate drive (devtables section 5), so the source, not the
* switch, sets the node's slew and tau follows the bias current. The switches' 3 and 1.5 um
* balance a stage's rising and falling delay within about 30 ps, alternating in sign along the
* line, because the input ramps are slow and each switch turns on partway up them.
.subckt dec_stage a y vbn vbp VDD VSS
XP1 p vbp VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
XP2 y a p VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 y a n VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XN1 n vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dec_stage

* One switched bank of n unit capacitors (1.15 x 1.22 um after the kit's edge bias, 2.8 fF)
* behind a transmission gate on the stage node, so an off bank leaves only two small drains there.
* A bottom-plate switch was tried first and its floating plate clamped on the drain diode, which
* made code 1 faster than code 0. The length keeps the area an exact multiple of the unit.
.subckt dec_bank top en enb VDD VSS n=1
XSN top en c VSS sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.12*n} as={0.12*n} pd={0.84*n+0.58} ps={0.84*n+0.58}
XSP top enb c VDD sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.12*n} as={0.12*n} pd={0.84*n+0.58} ps={0.84*n+0.58}
XC c VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l={n*1.22-0.15}
.ends dec_bank

* ---- edge flops ----

* Rising-edge set flop. The TSPC front end leaves b high through clk high when d was high at the
* edge. The output NAND also takes d, because b is still precharged for a moment after the edge
* and a gate on clk and b alone pulses low when d is low. While rstb is low (q = 1) qb stays high.
.subckt dec_tspc_set clk d rstb qb VDD VSS
XP1 x1 d    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 a  clk  x1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 a  d    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 b  clk  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 b  a    x2  VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XN3 x2 clk  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* ---- output, static NAND4, clk next to the output and d next to clk ----
XPC qb clk  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB qb b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD qb d    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPR qb rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC qb clk  x3  VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XND x3 d    x4  VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XNB x4 b    x5  VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XNR x5 rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
.ends dec_tspc_set

* Falling-edge clear flop, the dual. b stays low through clk low when d was low at the edge, and
* the output NOR4 rises. While rstb is high (q = 0) qb stays low.
.subckt dec_tspc_clr clk d rstb qb VDD VSS
XN1 x1 d    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 a  clk  x1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 a  d    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3 b  clk  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 b  a    x2  VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XP3 x2 clk  VDD VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38

* ---- output, static NOR4, clk next to the output and d next to clk ----
XNC qb clk  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB qb b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND qb d    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR qb rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC qb clk  x3  VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XPD x3 d    x4  VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XPB x4 b    x5  VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XPR x5 rstb VDD VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
.ends dec_tspc_clr

* Rising-edge TSPC toggle, a divide-by-2. While rst is high q is held low, so the first clock
* edge after release ripples through every stage.
.subckt dec_tspc_div clk rst q VDD VSS
XP1 x1 q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 a  clk x1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 a  q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 b  clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 b  a   x2  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XN3 x2 clk VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XP4 q  b   x3  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XP5 x3 rst VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XN4 q  clk x4  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XN5 x4 b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XN6 q  rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_tspc_div

* ==============================================================================
* decoder
* ==============================================================================

.subckt decoder m code0 code1 code2 code3 code4 cal q rclk ringdiv VDD VSS

* ---- bias ----
Xbias vbn vbp VDD VSS dec_bias

* ---- ring mux ----
* Three equal branches on l0: data, ring and hold. The hold input is tied low, so l0 rests high.
Xmuxd m    cal_n  cal   l0 VDD VSS dec_tinv
Xmuxr md   sel_r  sel_rn l0 VDD VSS dec_tinv
Xmuxh VSS  sel_h  sel_hn l0 VDD VSS dec_tinv

* ---- delay line ----
* Four stages keep code 0 near 480 ps at tt and 660 ps at ss -40 C. With the mux and the two
* output inverters the loop inverts, so md is the complement of m.
Xs1  l0  s1  vbn vbp VDD VSS dec_stage
Xs2  s1  s2  vbn vbp VDD VSS dec_stage
Xs3  s2  s3  vbn vbp VDD VSS dec_stage
Xs4  s3  s4  vbn vbp VDD VSS dec_stage

* line output, sized so md's edge is as steep as the pin's under the flops, mux, detector and
* divider gate, which keeps the ring half-period within 10 ps of tau (9.6 ps in decoder_tb at tt)
Xob1 s4 md1 VDD VSS dec_inv wn=1.2 wp=3
Xob2 md1 md VDD VSS dec_inv wn=4 wp=10

* ---- capacitor bank ----
Xcb0 code0 cb0 VDD VSS dec_inv
Xcb1 code1 cb1 VDD VSS dec_inv
Xcb2 code2 cb2 VDD VSS dec_inv
Xcb3 code3 cb3 VDD VSS dec_inv
Xcb4 code4 cb4 VDD VSS dec_inv
* 31 units over the four nodes. Bits 2 to 4 put equal shares on every node, so a mismatch between
* the stages' currents scales each of them alike and the MSB step stays positive.
Xb4a  s1  code4 cb4 VDD VSS dec_bank n=4
Xb4b  s2  code4 cb4 VDD VSS dec_bank n=4
Xb4c  s3  code4 cb4 VDD VSS dec_bank n=4
Xb4d  s4  code4 cb4 VDD VSS dec_bank n=4
Xb3a  s1  code3 cb3 VDD VSS dec_bank n=2
Xb3b  s2  code3 cb3 VDD VSS dec_bank n=2
Xb3c  s3  code3 cb3 VDD VSS dec_bank n=2
Xb3d  s4  code3 cb3 VDD VSS dec_bank n=2
Xb2a  s1  code2 cb2 VDD VSS dec_bank n=1
Xb2b  s2  code2 cb2 VDD VSS dec_bank n=1
Xb2c  s3  code2 cb2 VDD VSS dec_bank n=1
Xb2d  s4  code2 cb2 VDD VSS dec_bank n=1
Xb1a  s1  code1 cb1 VDD VSS dec_bank n=1
Xb1b  s3  code1 cb1 VDD VSS dec_bank n=1
Xb0a  s2  code0 cb0 VDD VSS dec_bank n=1

* ---- settle detector ----
* ready is high once l0, every stage and md sit at the levels the hold input gives them and the
* hold state has lasted longer than the detector takes to see an edge at l0. Without the age
* term a line already settled when cal rises would close the ring at once, and an m edge caught
* by the mux as it switches would be trapped with the ring's own edge.
* Every node carries one detector input in every mode.
Xdh1 l0  s2  s4  md hi1_n VDD VSS dec_nand4
Xdl1 s1  s3  lo1  VDD VSS dec_nor2
Xdh3 hi1_n hi VDD VSS dec_inv
Xdr  hi lo1 aged ready_n VDD VSS dec_nand3
Xdri ready_n ready VDD VSS dec_inv

* hold age
Xda1 sel_h age1 VDD VSS dec_inv_slow l=0.35
Xda2 age1  age2 VDD VSS dec_inv_slow l=0.35
Xda3 age2  age3 VDD VSS dec_inv_slow l=0.35
Xda4 age3  aged VDD VSS dec_inv_slow l=0.35

* ---- mode control ----
* closed is set by ready while cal is high and cleared at once when cal falls.
Xcal  cal cal_n VDD VSS dec_inv wn=0.84 wp=1.68
Xcset cal ready close_n VDD VSS dec_nand2
Xcl1  close_n open closed VDD VSS dec_nand2
Xcl2  closed cal open VDD VSS dec_nand2
Xcr   cal closed sel_rn VDD VSS dec_nand2 wn=1.26 wp=1.26
Xcri  sel_rn sel_r VDD VSS dec_inv wn=0.84 wp=1.68
Xch   cal open sel_hn VDD VSS dec_nand2 wn=1.26 wp=1.26
Xchi  sel_hn sel_h VDD VSS dec_inv wn=0.84 wp=1.68

* ---- edge flops and latch ----
* md is the complement of m delayed, so the set flop sets on md high and the clear flop clears
* on md low. Both flops are released and reset from qsb, which follows qs only after the latch
* has flipped, so a set or clear pulse always outlasts the flip.
Xfset m md qsb set_n VDD VSS dec_tspc_set
Xfclr m md qsb clr   VDD VSS dec_tspc_clr
XLs   qs set_n VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLc   qs clr   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLi   qs  qsb VDD VSS dec_inv wn=0.84 wp=1.68
XLk   qsb qs  VDD VSS dec_inv_slow        $ keeper, overdriven by XLs and XLc

* q buffer, fanout about 3 a stage into 15 fF
Xq1   qs  qn  VDD VSS dec_inv wn=0.84 wp=1.68
Xq2   qn  q   VDD VSS dec_inv wn=2.5  wp=5

* ---- recovered clock ----
* mh_tap is m delayed, tapped where rclk rises midway between changes of q. s3 carries m's
* polarity, so two inverters follow it. Their skew cancels the rise-fall difference of s3's slow
* ramps, leaving under 4 ps at codes 0 and 13 and 16 ps at code 31.
Xtap0 s3  mh_tapn VDD VSS dec_inv wn=0.42 wp=1.6
Xtap  mh_tapn mh_tap VDD VSS dec_inv wn=0.6 wp=1.2

* Both phases of mh reach the xor with equal delay, so rclk's rising edge comes as early after
* a 1 as after a 0. The complement passes an inverter and a gate held on, in place of the
* second inverter of the true path.
Xth1  mh_tap mhn    VDD VSS dec_inv wn=0.65 wp=1.3
Xth2  mhn    mh     VDD VSS dec_inv wn=0.84 wp=1.68
Xth3  mh_tap mhp    VDD VSS dec_inv wn=0.84 wp=1.68
XThn  mhb VDD mhp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XThp  mhb VSS mhp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* xor = q ? mhb : mh, so rclk = NOT (q XOR mh)
XTa1 xor qsb mhb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTa2 xor qs  mhb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTb1 xor qs  mh  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTb2 xor qsb mh  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xro  xor rclk VDD VSS dec_inv wn=1.5 wp=3

* ---- ring divider ----
* The NOR keeps the same load on md in both modes. While the ring is open it holds the clock
* low and the stages at zero, so each closure starts a fresh count on the ring's first edge.
* The last stage rises later than it falls, and the output inverter is skewed the other way,
* so ringdiv's two edges follow the ring by about the same delay.
Xdg   md sel_rn dclk VDD VSS dec_nor2 wn=0.42 wp=0.84
Xdr   sel_r div_rst VDD VSS dec_inv wn=0.84 wp=1.68
Xdv1  dclk div_rst d1 VDD VSS dec_tspc_div
Xdv2  d1   div_rst d2 VDD VSS dec_tspc_div
Xdv3  d2   div_rst d3 VDD VSS dec_tspc_div
Xdv4  d3   div_rst d4 VDD VSS dec_tspc_div
Xdv5  d4   div_rst d5 VDD VSS dec_tspc_div
Xdvo  d5   ringdiv VDD VSS dec_inv wn=1.2 wp=0.84

* ---- wire loads ----
Cwm    m      VSS 3f    $ 60 um to both flops and the mux at 0.05 fF/um
Cwmd   md     VSS 3f    $ 60 um back to the flops, the mux and the detector
Cwl    l0     VSS 1f    $ 20 um mux to first stage
Cws    s1     VSS 1f    $ 20 um stage pitch, each stage node below alike
Cws2   s2     VSS 1f
Cws3   s3     VSS 1f
Cws4   s4     VSS 1f
Cwq    qs     VSS 2f    $ 40 um latch to the xor and the q buffer
Cwqb   qsb    VSS 2f    $ 40 um latch to the flops' resets and the xor
Cwsn   set_n  VSS 1f    $ 20 um flop to latch
Cwcl   clr    VSS 1f    $ 20 um flop to latch
Cwtap  mh_tap VSS 2f    $ 40 um line tap to the xor buffers
Cwx    xor    VSS 1f    $ 20 um
Cwr    ready  VSS 2f    $ 40 um detector to mode control
Cwsr   sel_r  VSS 2f    $ 40 um along the mux
Cwsrn  sel_rn VSS 2f    $ 40 um along the mux and to the divider gate
Cwdr   div_rst VSS 2f  $ 40 um along the divider
Cwsh   sel_h  VSS 2f    $ 40 um along the mux and to the age chain
Cwshn  sel_hn VSS 2f
Cwcn   cal_n  VSS 2f    $ 40 um along the mux
Cwdc   dclk   VSS 1f    $ 20 um gate to divider
.ends decoder
