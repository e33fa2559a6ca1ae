* ==============================================================================
* rxbuf.spice         AC-coupled resistive-feedback receive buffer
* ==============================================================================

* out is the complement of in (three inversions).

.subckt rxbuf in out VDD VSS

* ---- coupling ----
* 10x10 um MIM, 200 fF against about 20 fF at x, so x carries 90 % of the
* pad swing. The met3 bottom plate faces the pad, where its load is harmless.
XCC    x    in   sky130_fd_pr__cap_mim_m3_1  w=10  l=10
Cwbot  in   VSS  5f
Cwx    x    VSS  2f

* ---- self-biased inverter ----
* Rf = 75 kohm, so Rf Cc is 15 ns. The output stays at a rail between edges,
* so Rf drifts x by 1.2 V / (Rf Cc) toward the trip point within each run.
* A larger Rf cuts that drift but takes longer than 20 ns to recover from a
* static line (50 kohm gave 45 ps of crossing spread, 100 kohm needed 22 ns).
* Wp/Wn = 3.5 puts the trip point at 0.90 V at tt (own sweep, gain 11), where
* each device carries about 37 uA, the 41 uA/um at VGS = 0.9 V of the
* devtables, section 2, on the nfet.
XRF    x    y    VSS  sky130_fd_pr__res_high_po  w=0.35  l=75
XM1    y    x    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
XM2    y    x    VDD  VDD  sky130_fd_pr__pfet_01v8  w=3.5  l=0.15  ad=1.02  as=1.02  pd=7.58   ps=7.58
Cwy    y    VSS  1f

* ---- restoring stages ----
* The first copies the self-biased inverter, so its trip point follows the
* bias at y over process. The second drives the decoder input at fanout 3.
XM3    z    y    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
XM4    z    y    VDD  VDD  sky130_fd_pr__pfet_01v8  w=3.5  l=0.15  ad=1.02  as=1.02  pd=7.58   ps=7.58
Cwz    z    VSS  1f
XM5    out  z    VSS  VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
XM6    out  z    VDD  VDD  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58

.ends rxbuf
