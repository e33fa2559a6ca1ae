* ==============================================================================
* rxbuf.spice         AC-coupled receive buffer with replica trip-point bias
* ==============================================================================

* out is the complement of in (three inversions).

.subckt rxbuf in out VDD VSS

* ---- coupling ----
* 14x14 um MIM, about 400 fF against about 25 fF at x, so x carries 95 % of
* the pad swing. The met3 bottom plate faces the pad, where its load is harmless.
XCC    x    in   sky130_fd_pr__cap_mim_m3_1  w=14  l=14

* ---- trip-point replica ----
* A copy of the input inverter with its input tied to its output holds vb at
* that inverter's trip point, and Rb centres x there. Nothing in the signal
* path feeds back to x, so the pad's mean lands on the trip point at every
* corner and x does not drift within runs of equal symbols. Rb is 36 squares
* (13.4 kohm at tt), so Rb times the 430 fF at x is about 6 ns (7 ns at ss).
* x then settles within 30 ns after a static line and moves by about 25 mV
* in a 1 ns pulse.
XRB    x    vb   VSS  sky130_fd_pr__res_high_po  w=0.35  l=12.5
XM7    vb   vb   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
XM8    vb   vb   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ---- input inverter ----
* Low-threshold devices, because at ss -40 C 1.71 V the trip point sits about
* 0.2 V above a regular nfet's threshold and the first cut needed 250 ps to
* swing y. Wp/Wn = 4 at L = 0.35/0.15 puts the trip point at 0.87 to 0.98 V
* (ss to ff), within 3 % of mid-rail.
XM1    y    x    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
XM2    y    x    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ---- restoring stages ----
* About a third of the input inverter's gate area, so y swings in 70 to 95 ps.
* The first one's pfet is a pfet_01v8_lvt. With a regular 5.25 um pfet it
* answered a rising y 23 ps later than a falling one at ff but 7 ps sooner
* at ss, and the low-threshold pfet gives both corners the same skew, which
* 4.3 um brings under 3 ps of duty error at ss and ff (own rxfront_tb runs,
* 3.75 to 6 um). The last stage drives the decoder input (25 fF and its
* route) with 28 to 32 ps edges.
XM3    z    y    VSS  VSS  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15  ad=0.44  as=0.44  pd=3.58   ps=3.58
XM4    z    y    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4.3  l=0.35  ad=1.25  as=1.25  pd=9.18   ps=9.18
XM5    out  z    VSS  VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
XM6    out  z    VDD  VDD  sky130_fd_pr__pfet_01v8      w=14   l=0.15  ad=4.06  as=4.06  pd=28.58  ps=28.58

* ---- wire estimates ----
* MIM bottom plate to substrate, x and vb 20 um of met1 each, y and z 10 um
Cwbot  in   VSS  10f
Cwx    x    VSS  2f
Cwvb   vb   VSS  2f
Cwy    y    VSS  1f
Cwz    z    VSS  1f

.ends rxbuf
