* ==============================================================================
* term.spice          res_high_po Thevenin termination to mid-rail
* ==============================================================================

.subckt term pad VDD VSS

* ---- legs ----
* R_T = 100 ohm, so each leg is 200 ohm, built as two 400 ohm stripes in
* parallel. A single 200 ohm stripe would be almost a third head resistance,
* which tracks the body poorly over corners, and the split halves the current
* in each stripe (3.3 mA peak). w=5.73 l=5.78 reads 400 ohm at tt, 58 ohm of
* it head.
XRU1   VDD  pad  VSS  sky130_fd_pr__res_high_po  w=5.73  l=5.78
XRU2   VDD  pad  VSS  sky130_fd_pr__res_high_po  w=5.73  l=5.78
XRD1   pad  VSS  VSS  sky130_fd_pr__res_high_po  w=5.73  l=5.78
XRD2   pad  VSS  VSS  sky130_fd_pr__res_high_po  w=5.73  l=5.78

* ---- wiring ----
* four 6 um met1 straps from the stripes to the pad, about 10 fF
Cwterm pad  VSS  10f

.ends term
