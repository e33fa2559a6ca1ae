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

* y = NOT (a AND b OR c)
.subckt dec_aoi21 a b c y VDD VSS
XPA x a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB x b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC y c x   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA y a z   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB z b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_aoi21

* y = NOT ((a OR b) AND c)
.subckt dec_oai21 a b c y VDD VSS
XPA x a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB y b x   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA y a z   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB y b z   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC z c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_oai21

* Long-channel inverter, weak and slow, for the latch keeper and the hold-age chain.
.subckt dec_inv_slow a y VDD VSS l=0.8
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_inv_slow

* Enable devices sit next to the output, so a disabled branch's input cannot kick the line.
* The pfets are three times the nfets, so l0's rising and falling delays agree within 1 ps at tt.
.subckt dec_tinv a en enb y VDD VSS wn=1.2 wp=3.6
XMPI xp a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPE y enb xp VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNE y en xn VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNI xn a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_tinv

* ---- bias ----

* Replica loop. The amplifier holds x at 0.4 VDD, so the resistor carries 0.6 VDD / R and the
* stage current goes as VDD over R. A starved stage swings its load to a trip point near VDD/2,
* so tau goes as R times C and the supply drops out.
* R = 7.3 kohm (20 squares at 325 ohm and two heads), about 148 uA at tt. At ss -40 C the
* amplifier's tail is then near the edge of its headroom and x sits 16 mV above vref (operating
* point, extracted decoder, design note 12.6).
.subckt dec_bias vbn vbp VDD VSS
XR   VDD x VSS sky130_fd_pr__res_high_po w=0.69 l=14

* ---- reference, 0.4 VDD ----
* five equal legs, so the ratio holds at every corner and the heads cancel
XD1  VDD d1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XD2  d1  d2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XD3  d2 vref VSS sky130_fd_pr__res_high_po w=0.35 l=20
XD4  vref d4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XD5  d4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20

* ---- amplifier ----
* Short pfet pair at 0.7 V common mode. At L = 1 um its VSG reached 1.05 V at ss -40 C, the
* tail ran out of headroom and the loop stayed off from a supply ramp.
XA1  ad  x    at VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2  vbn vref at VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3  ad  ad  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA4  vbn ad  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA5  at  vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 17 uA tail

* ---- replica and mirrors ----
* 37 uA/um at L = 0.5 um, VGS about 1.0 V at tt (operating point, extracted decoder)
XMR  x   vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC  vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD  vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- decoupling ----
* About 1.7 pF on each line holds the kick from the stages' sources under 5 mV, so a stage's
* current does not depend on how long ago the line last switched.
XKN1 VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKN2 VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKP1 VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKP2 VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up: st stays high until vbn conducts, and pulls vbp down while it is
XS1 st VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 st vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 vbp st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dec_bias

* ---- delay stage ----

* Current-starved inverter. The sources mirror eight times the replica current (about 1.2 mA at
* tt). Drawn, the switches still set most of the node's slew at code 0: halving them made code 0
* a third slower (design note 12.2). A stronger loaded stage takes about twice as much off code 31
* at ff as off code 0 at ss, so the loaded stages' sources go to 1.5 times the first stage's only
* with the units' larger MIM, which gives code 31 at ff back (design notes 14.3 and 16.3).
.subckt dec_stage a y vbn vbp VDD VSS wn=4.5 wp=9 wsn=32 wsp=128
XP1 p vbp VDD VDD sky130_fd_pr__pfet_01v8 w={wsp} l=0.5 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XP2 y a p VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN2 y a n VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN1 n vbn VSS VSS sky130_fd_pr__nfet_01v8 w={wsn} l=0.5 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
.ends dec_stage

* One unit with its own enable, en = rb OR (ra AND k), so every unit of the bank is the same cell
* and decodes itself from the row and column lines that run through the array. The MIM's plate
* (met3) is the switched node and its top plate sits on VSS, so the MIM lies over the unit's own
* devices and the bank's VSS runs on met4 above it.
* The 2.88 x 2.4 um MIM (about 15 fF at tt; drawn, a unit adds 19.1 fF to its node at ff -40 C,
* design note 14.4) is area-dominated:
* the 1.4 x 1.9 um unit spread 1.51 times over the cap corners, because its perimeter term moves
* from 0.03 to 0.35 fF/um. It is 1.2 times the 2.4 um square, which adds to code 31 at ff and not
* to code 0 at ss, and grows along x only because its plate's via2 sits just above it. The gate's pfet is four times the old 0.42 um one: 500 ps after its node
* rose at ss -40 C the plate lags the node by 87 mV, against 222 mV with a 0.84 um pfet (design
* note 12.5).
.subckt dec_unit top ra k rb VDD VSS
Xg  ra k rb enb VDD VSS dec_aoi21
Xi  enb en VDD VSS dec_inv
XSN top en  c VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP top enb c VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XC  VSS c sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.4
.ends dec_unit

* ---- edge flops ----

* Rising-edge flop, one for each edge of m. The TSPC front end leaves b high through clk high
* when d was high at the edge, and the output NAND also takes d, because b is still precharged
* for a moment after the edge and a gate on clk and b alone pulses low when d is low. While rstb is
* low qb stays high.
* When d falls just before the edge, a must reach the rail before clk closes its pull-up, or b is
* left partly charged and the NAND fires once d comes back while clk holds (design notes, note
* 15.4). a's pull-up is 2.4 um for that, though it took only 2 ps off, and N2 and N3 are 1.68 um
* so that b still falls from a partly raised a. N1 sets how long after the edge a rising d can
* still stop b, which is the flop's hold. The NAND keeps the old flop's 1.2 um stacks into XLs
* and 9 fF of drawn set_n.
.subckt dec_tspc_set clk d rstb qb VDD VSS
XP1 x1 d    VDD VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XP2 a  clk  x1  VDD sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XN1 a  d    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3 b  clk  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ a whole clk-low phase to precharge
XN2 b  a    x2  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN3 x2 clk  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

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
* The mux's rise-fall difference swings from +25 to -24 ps between -40 and 105 C at ss, and
* doubled data and ring branches take a quarter to a third off it. Equal branches gave 11 ps of
* ring half-period over tau at tt and ss, because the ring's edges all follow pulses of about
* 750 ps while tau averages edges after 500 and 1000 ps. Both branches are 1.5 times the first
* cut's doubled ones, because l0 carries 30 fF of drawn wire, and the ring branch is a quarter
* stronger than the data branch: an eighth left the resized line at 10.3 ps over tau at tt
* (decoder_tb, schematic), a quarter at 3.3 ps with the units' wider pfets. The hold input is
* tied low, so l0 rests high, and a small hold branch keeps its drains off l0.
Xmuxd m    cal_n  cal    l0 VDD VSS dec_tinv wn=5.4  wp=16.2
Xmuxr md   sel_r  sel_rn l0 VDD VSS dec_tinv wn=6.75 wp=20.25
Xmuxh VSS  sel_h  sel_hn l0 VDD VSS dec_tinv wn=0.42 wp=1.2

* ---- delay line ----
* Five stages, the first unloaded behind the mux and four loaded. Each loaded stage adds about
* 80 fF of fixed load, so the sixth stage and the second output inverter were dropped together,
* which took code 0 at ss from 827 to 722 ps on the extraction and raised code 31 over code 0 at
* ff from 1.83 to 1.97 (design note 14.1). With the mux and the output inverter the loop inverts,
* so md is the complement of m.
Xs1  l0  s1  vbn vbp VDD VSS dec_stage
Xs2  s1  s2  vbn vbp VDD VSS dec_stage wsn=48 wsp=192
Xs3  s2  s3  vbn vbp VDD VSS dec_stage wsn=48 wsp=192
Xs4  s3  s4  vbn vbp VDD VSS dec_stage wsn=48 wsp=192
Xs5  s4  s5  vbn vbp VDD VSS dec_stage wsn=48 wsp=192

* line output, one inverter on s5. Its strong nfet puts its trip point low on s5's slow ramp,
* which cancels the falling edges' extra delay through the mux and stages at ss -40 C. At 1.5
* times the old first inverter it took 9 ps off code 0 at ss; a third more again took nothing.
Xob  s5 md VDD VSS dec_inv wn=6.9 wp=13.5

* ---- thermometer decode ----
* Unit i (1 to 31) is on when code >= i. With i = 4 row + column, rows come from code[4:2]
* and columns from code[1:0]. Unit i sits on stage ((i - 1) mod 4) + 2, so every code adds one
* unit and successive units rotate round stages 2 to 5, eight units a stage and seven on s5.
Xr1  code2 code3 code4 r1n VDD VSS dec_nor3
Xr2  code3 code4 r2n VDD VSS dec_nor2
Xr3  code3 code2 code4 r3n VDD VSS dec_aoi21
Xr4  code4 r4n VDD VSS dec_inv
Xr5  code3 code2 code4 r5n VDD VSS dec_oai21
Xr6  code4 code3 r6n VDD VSS dec_nand2
Xr7  code4 code3 code2 r7n VDD VSS dec_nand3
Xr1i r1n r1 VDD VSS dec_inv wn=4.2 wp=8.4
Xr2i r2n r2 VDD VSS dec_inv wn=4.2 wp=8.4
Xr3i r3n r3 VDD VSS dec_inv wn=4.2 wp=8.4
Xr4i r4n r4 VDD VSS dec_inv wn=4.2 wp=8.4
Xr5i r5n r5 VDD VSS dec_inv wn=4.2 wp=8.4
Xr6i r6n r6 VDD VSS dec_inv wn=4.2 wp=8.4
Xr7i r7n r7 VDD VSS dec_inv wn=4.2 wp=8.4
Xk1  code0 code1 k1n VDD VSS dec_nor2
Xk1i k1n k1 VDD VSS dec_inv wn=4.2 wp=8.4
Xk2  code1 k2n VDD VSS dec_inv
Xk2i k2n k2 VDD VSS dec_inv wn=4.2 wp=8.4
Xk3  code0 code1 k3n VDD VSS dec_nand2
Xk3i k3n k3 VDD VSS dec_inv wn=4.2 wp=8.4

* ---- capacitor bank ----
* Unit i has en = r(row + 1) OR (r(row) AND k(column)) with i = 4 row + column, r0 high and r8
* low, and a unit at column 0 follows r(row) alone.
* The row and column lines cross the whole array, 70 to 170 fF each when drawn, and must settle
* within the 0.4 ns between a code change and the next edge of m, so the inverters that drive them
* (Xr1i to Xr7i, Xk1i to Xk3i) are ten times the minimum.
*     stage ra  k   rb
Xu01  s2  VDD k1  r1  VDD VSS dec_unit
Xu02  s3  VDD k2  r1  VDD VSS dec_unit
Xu03  s4  VDD k3  r1  VDD VSS dec_unit
Xu04  s5  VSS VSS r1  VDD VSS dec_unit
Xu05  s2  r1  k1  r2  VDD VSS dec_unit
Xu06  s3  r1  k2  r2  VDD VSS dec_unit
Xu07  s4  r1  k3  r2  VDD VSS dec_unit
Xu08  s5  VSS VSS r2  VDD VSS dec_unit
Xu09  s2  r2  k1  r3  VDD VSS dec_unit
Xu10  s3  r2  k2  r3  VDD VSS dec_unit
Xu11  s4  r2  k3  r3  VDD VSS dec_unit
Xu12  s5  VSS VSS r3  VDD VSS dec_unit
Xu13  s2  r3  k1  r4  VDD VSS dec_unit
Xu14  s3  r3  k2  r4  VDD VSS dec_unit
Xu15  s4  r3  k3  r4  VDD VSS dec_unit
Xu16  s5  VSS VSS r4  VDD VSS dec_unit
Xu17  s2  r4  k1  r5  VDD VSS dec_unit
Xu18  s3  r4  k2  r5  VDD VSS dec_unit
Xu19  s4  r4  k3  r5  VDD VSS dec_unit
Xu20  s5  VSS VSS r5  VDD VSS dec_unit
Xu21  s2  r5  k1  r6  VDD VSS dec_unit
Xu22  s3  r5  k2  r6  VDD VSS dec_unit
Xu23  s4  r5  k3  r6  VDD VSS dec_unit
Xu24  s5  VSS VSS r6  VDD VSS dec_unit
Xu25  s2  r6  k1  r7  VDD VSS dec_unit
Xu26  s3  r6  k2  r7  VDD VSS dec_unit
Xu27  s4  r6  k3  r7  VDD VSS dec_unit
Xu28  s5  VSS VSS r7  VDD VSS dec_unit
Xu29  s2  r7  k1  VSS VDD VSS dec_unit
Xu30  s3  r7  k2  VSS VDD VSS dec_unit
Xu31  s4  r7  k3  VSS VDD VSS dec_unit

* ---- settle detector ----
* ready is high once l0, every stage and md sit at the levels the hold input gives them and the
* hold state has lasted longer than the detector takes to see an edge at l0. Without the age
* term a line already settled when cal rises would close the ring at once, and an m edge caught
* by the mux as it switches would be trapped with the ring's own edge.
* Every node carries one detector input in every mode: l0 and s1 to s5 each drive a small sense
* inverter drawn beside its stage, and md an inverter beside the output buffer. The gates that
* combine them sit away from the line, so their wires load the inverters and not the line; drawn
* as direct taps they ran up to 140 um along the line and put 60 to 100 fF on the stage nodes
* (design note 9.1). The sense inverters are as small as the NAND and NOR inputs they replace.
Xsn0 l0 l0b VDD VSS dec_inv wn=0.42 wp=0.42
Xsn1 s1 s1b VDD VSS dec_inv wn=0.42 wp=0.42
Xsn2 s2 s2b VDD VSS dec_inv wn=0.42 wp=0.42
Xsn3 s3 s3b VDD VSS dec_inv wn=0.42 wp=0.42
Xsn4 s4 s4b VDD VSS dec_inv wn=0.42 wp=0.42
Xsn5 s5 s5b VDD VSS dec_inv wn=0.42 wp=0.42
* hi1 is high while l0, s2 and s4 are high, lo1_n is low while s1, s3 and s5 are low, and hi2_n
* is low while md is high.
Xdh1 l0b s2b s4b hi1 VDD VSS dec_nor3
Xdh2 md  hi2_n VDD VSS dec_inv wn=0.42 wp=0.42
Xdl1 s1b s3b s5b lo1_n VDD VSS dec_nand3
Xdh3 lo1_n hi2_n hl VDD VSS dec_nor2
Xdr  hi1 hl aged ready_n VDD VSS dec_nand3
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
* sel_r and sel_rn carry the ring branch's enable gates and 50 to 60 fF of drawn wire. Closing
* with the first cut's sizes, sel_rn was still high when the ring's first md edge came, so the
* divider lost it and ringdiv ran two ring half-periods late (design note 16.2).
Xcr   cal closed sel_rn VDD VSS dec_nand2 wn=3.36 wp=3.36
Xcri  sel_rn sel_r VDD VSS dec_inv wn=2.52 wp=5.04
Xch   cal open sel_hn VDD VSS dec_nand2 wn=1.26 wp=1.26
Xchi  sel_hn sel_h VDD VSS dec_inv wn=0.84 wp=1.68

* ---- edge flops and latch ----
* md is the complement of m delayed, so the set flop sets on md high and the clear flop clears
* on md low. Both flops are released and reset from qsb, which follows qs only after the latch
* has flipped, so a set or clear pulse always outlasts the flip.
* Both flops are the same rising-edge flop, the set flop on m and md and the clear flop on mb
* and mdi (m and md inverted), so the clear flop decides on nfets as the set flop does. Its
* pfet-stacked dual held setup and hold of 37 and 30 ps and fired late when md moved again
* (design notes, section 15). mdi's nfet is strong, so a's pull-up in the clear flop starts early
* when md rises just before m falls, and its pfet keeps mdi's rise close to mb's fall.
Xfmb  m     mb    VDD VSS dec_inv wn=2.4  wp=4.8     $ the clear flop's clk, 7 um of gates and 17 fF
Xfmi  md    mdi   VDD VSS dec_inv wn=3    wp=3.6     $ the clear flop's d, 16 fF of wire
Xfen  qsb   qsbb  VDD VSS dec_inv                    $ rstb only, no edge to time
Xfset m     md    qsb  set_n VDD VSS dec_tspc_set
Xfclr mb    mdi   qsbb clr_n VDD VSS dec_tspc_set
Xfco  clr_n clr   VDD VSS dec_inv wn=1.68 wp=3.36
XLs   qs set_n VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLc   qs clr   VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLi   qs  qsb VDD VSS dec_inv wn=0.84 wp=1.68
XLk   qsb qs  VDD VSS dec_inv_slow        $ keeper, overdriven by XLs and XLc

* q buffer, fanout about 3 a stage into 15 fF
Xq1   qs  qn  VDD VSS dec_inv wn=1.26 wp=2.52
Xq2   qn  q   VDD VSS dec_inv wn=2.5  wp=5

* ---- recovered clock ----
* mh_tap is the complement of m delayed to s3 and one inverter, so rclk rises between changes of q.
* Drawn, q follows a mid-bit edge of m by 250 to 400 ps at tt and the gates from the tap to rclk
* take about 240 ps, against the 150 ps and one inverter that the first cut's tap at s4 was placed
* for, and that tap's 0.42/1.12 um inverter, driving 27 fF of wire back to these gates, spread
* rclk's rising edges over 180 ps. Taps at s3 and s2 through a small inverter and a driver put
* rclk's edge in the next bit at tt and spread it over 103 ps (design note 16.1). The inverter is
* 0.84/2.1 um, so s3 carries about what a unit adds.
Xtap  s3 mh_tap VDD VSS dec_inv wn=0.84 wp=2.1

* Both phases of mh reach the xor with equal delay, so rclk's rising edge comes as early after
* a 1 as after a 0. mh passes an inverter and a gate held on, in place of the second inverter
* of mhb's path.
Xth1  mh_tap mhn    VDD VSS dec_inv wn=1 wp=2
Xth2  mhn    mhb    VDD VSS dec_inv wn=1.68 wp=3.36
Xth3  mh_tap mhp    VDD VSS dec_inv wn=1.68 wp=3.36
XThn  mh VDD mhp VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XThp  mh VSS mhp VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30

* xor = q ? mhb : mh, so rclk = NOT (q XOR mh). At ss q changes only 360 ps before mh, and pass
* gates of 0.84/1.68 um left xor part way up then, so rclk's low pulse was a runt (note 16.3).
XTa1 xor qsb mhb VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
XTa2 xor qs  mhb VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTb1 xor qs  mh  VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
XTb2 xor qsb mh  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xro  xor rclk VDD VSS dec_inv wn=3 wp=6

* ---- ring divider ----
* The NOR keeps the same load on md in both modes. While the ring is open it holds the clock
* low and the stages at zero, so each closure starts a fresh count on the ring's first edge.
* The last stage rises later than it falls, and the output inverter is skewed the other way,
* so ringdiv's two edges follow the ring by about the same delay.
Xdg   md sel_rn dclk0 VDD VSS dec_nor2 wn=0.42 wp=0.84
* The NOR's pull-up alone left dclk at 1.50 V with a 740 ps ring half-period at ss -40 C,
* and the first stage lost counts, so a pair of inverters drives dclk's wire (design note 16.5).
Xdb1  dclk0 dclkb VDD VSS dec_inv wn=0.84 wp=1.68
Xdb2  dclkb dclk  VDD VSS dec_inv wn=1.26 wp=2.52
Xdvr  sel_r div_rst VDD VSS dec_inv wn=0.84 wp=1.68
Xdv1  dclk div_rst d1 VDD VSS dec_tspc_div
Xdv2  d1   div_rst d2 VDD VSS dec_tspc_div
Xdv3  d2   div_rst d3 VDD VSS dec_tspc_div
Xdv4  d3   div_rst d4 VDD VSS dec_tspc_div
Xdv5  d4   div_rst d5 VDD VSS dec_tspc_div
Xdvo  d5   ringdiv VDD VSS dec_inv wn=1.2 wp=0.84

.ends decoder
