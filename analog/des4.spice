* ==============================================================================
* des4.spice          1:4 deserialiser on the recovered clock
* ==============================================================================

* ------------------------------------------------------------------------------
* des4_dffr: static master-slave flop with asynchronous clear
* ------------------------------------------------------------------------------
* Captures d when ck rises and ckb falls; a falling-edge flop is this cell with
* the two phases swapped. Devices are at the kit's minimum width unless a
* parameter sets them. wi widens the master's NAND and the slave's pass gate,
* and wo the output NOR, where a flop drives a clock net or the logic's wire.
*
* The clear acts on both latches. The master stores 0 (master_b high) and the
* slave output is forced low, so q stays 0 when rst falls in either clock phase.

.subckt des4_dffr d ck ckb q rst rstb VDD VSS wi=0.42 wo=0.42

* ---- master, open while ck is low ----
XMtn1  d        ckb  master   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp1  d        ck   master   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMan1  master_b master nand_x VSS  sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.15*wi} pd={2*wi+0.58} ps={wi+0.15}
XMan2  nand_x   rstb VSS      VSS  sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.15*wi} as={0.29*wi} pd={wi+0.15} ps={2*wi+0.58}
XMap1  master_b master VDD    VDD  sky130_fd_pr__pfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
XMap2  master_b rstb VDD      VDD  sky130_fd_pr__pfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}

* master keeper, on while ck is high
XMkp1  keep_p1  master_b VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMkp2  master   ckb  keep_p1  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMkn2  master   ck   keep_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMkn1  keep_n1  master_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42

* ---- slave, open while ck is high ----
XMtn2  master_b ck   slave    VSS  sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
XMtp2  master_b ckb  slave    VDD  sky130_fd_pr__pfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}

* NOR output. Two series pfets at twice wo still pull up about four times
* more weakly than one nfet pulls down (doc/devtables-tt.txt, section 5),
* so q's rise is the slow edge of every flop here.
XMop1  nor_x    rst  VDD      VDD  sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.29*wo} as={0.58*wo} pd={2*wo+0.29} ps={4*wo+0.58}
XMop2  q        slave nor_x   VDD  sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.58*wo} as={0.29*wo} pd={4*wo+0.58} ps={2*wo+0.29}
XMon1  q        slave VSS     VSS  sky130_fd_pr__nfet_01v8 w={wo}   l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
XMon2  q        rst  VSS      VSS  sky130_fd_pr__nfet_01v8 w={wo}   l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}

* slave keeper, on while ck is low
XMsp1  slave_p1 q    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMsp2  slave    ck   slave_p1 VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMsn2  slave    ckb  slave_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XMsn1  slave_n1 q    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42

.ends des4_dffr

* ------------------------------------------------------------------------------
* des4_inv: inverter, nfet width wn, pfet twice as wide
* ------------------------------------------------------------------------------
* Mean delay is within 1 % of its best for Wp/Wn from 1.5 to 2.2
* (doc/devtables-tt.txt, section 7).

.subckt des4_inv a y VDD VSS wn=0.42
XMn  y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn}   l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp  y a VDD VDD sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
.ends des4_inv

* ------------------------------------------------------------------------------
* des4
* ------------------------------------------------------------------------------
* Only rclk's rising edge is used. q is sampled on both edges of the /2 clock,
* each of which follows an rclk rising edge. The bit taken on the /2 rising
* edge is retimed onto its falling edge, so the early and late streams change
* together, and the /4 clock, which toggles on the /2 rising edge, samples
* them in the middle of their 2 ns. The first bit of a word reaches d0.
*
* The decoder sees about 6 fF on q and 5 fF on rclk (des4_tb at tt), against
* a target of 15 fF each.

.subckt des4 q rclk rst d0 d1 d2 d3 ck250 VDD VSS

* ---- reset buffers ----
* Each drives a clear gate in all 13 flops, about 20 fF with its wire.
Xrst1  rst     reset_n VDD VSS des4_inv wn=0.84
Xrst2  reset_n reset_p VDD VSS des4_inv wn=0.84
Cwrn   reset_n VSS 5f    $ 50 um across the flop rows at 0.1 fF/um
Cwrp   reset_p VSS 5f    $ 50 um across the flop rows at 0.1 fF/um

* ---- /2 divider ----
* rclk clocks the divider directly, with one minimum inverter for the other
* phase, and div2 and div2_b clock the q samplers without buffers. The
* samplers close about 220 ps after rclk rises at tt and must do so well
* inside the 500 ps that q holds, so the divider's pass gate, NOR and
* inverter are widened. rclk sees about 5 fF.
Xrck   rclk    rclk_n  VDD VSS des4_inv wn=0.42
Cwrck  rclk    VSS 1f    $ 10 um from the pin to the divider
Xdiv2  div2_b  rclk rclk_n div2 reset_p reset_n VDD VSS des4_dffr wi=0.84 wo=1.26
Xdiv2i div2    div2_b VDD VSS des4_inv wn=1.26
Cwc2   div2    VSS 3f    $ 30 um along the /2 flops
Cwc2b  div2_b  VSS 3f    $ 30 um along the /2 flops

* ---- /4 divider ----
Xdiv4  div4_b  div2 div2_b div4 reset_p reset_n VDD VSS des4_dffr wo=0.84
Xdiv4i div4    div4_b VDD VSS des4_inv wn=0.42

* /4 phases, about 20 fF of flop gates each and the ck250 driver on div4_n,
* at fanouts of 5 to 6 (doc/devtables-tt.txt, section 6).
Xc4n   div4    div4_n VDD VSS des4_inv wn=1.26
Xc4p   div4_n  div4_p VDD VSS des4_inv wn=1.26
Cwc4n  div4_n  VSS 6f    $ 60 um along the /4 flops
Cwc4p  div4_p  VSS 6f    $ 60 um along the /4 flops

* ---- 1:2 on the /2 clock ----
Xearly q       div2   div2_b early   reset_p reset_n VDD VSS des4_dffr
Xlate  q       div2_b div2   late    reset_p reset_n VDD VSS des4_dffr
Xretim early   div2_b div2   early_r reset_p reset_n VDD VSS des4_dffr
Cwq    q       VSS 2f    $ 20 um from the pin to the two samplers
Cwea   early   VSS 1f    $ 10 um
Cwer   early_r VSS 2f    $ 20 um to the /4 stage
Cwla   late    VSS 2f    $ 20 um to the /4 stage

* ---- 2:4 on the /4 clock ----
Xw0    early_r div4_p div4_n word0   reset_p reset_n VDD VSS des4_dffr
Xw1    late    div4_p div4_n word1   reset_p reset_n VDD VSS des4_dffr
Xw2    early_r div4_n div4_p word2   reset_p reset_n VDD VSS des4_dffr
Xw3    late    div4_n div4_p word3   reset_p reset_n VDD VSS des4_dffr
Cww0   word0   VSS 1f    $ 10 um
Cww1   word1   VSS 1f    $ 10 um
Cww2   word2   VSS 1f    $ 10 um
Cww3   word3   VSS 1f    $ 10 um

* ---- output rank on the /4 rising edge ----
* wo=0.84 for the route into the logic and its D pin.
Xd0    word0   div4_p div4_n d0      reset_p reset_n VDD VSS des4_dffr wo=0.84
Xd1    word1   div4_p div4_n d1      reset_p reset_n VDD VSS des4_dffr wo=0.84
Xd2    word2   div4_p div4_n d2      reset_p reset_n VDD VSS des4_dffr wo=0.84
Xd3    word3   div4_p div4_n d3      reset_p reset_n VDD VSS des4_dffr wo=0.84

* ---- ck250 out ----
* Taken from div4_n so that ck250 rises with the output rank's clock.
Xck    div4_n  ck250  VDD VSS des4_inv wn=1.26

.ends des4
