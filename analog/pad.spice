* ==============================================================================
* pad.spice           micro-bump pad with ESD diodes
* ==============================================================================

.subckt pad pad VDD VSS

* ---- ESD diodes ----
* The kit's ESD forms of pd2nw_05v5 and pw2nd_05v5. Each wraps the same junction at 1.54 times
* the given area behind a fixed 1.1 ohm, so 41.5 and 23.4 um^2 are the 8x8 um and 6x6 um
* junctions. Together they give about 73 fF between 0.57 and 1.23 V. The plain pd2nw_05v5
* carries an area-scaled series resistance that leaves a 0.4 ps node inside the diode, and
* beside the channel's ladder it tripled ngspice's iterations and stopped some lane runs with
* a time step too small.
XD1    pad  VDD  sky130_fd_pr__diode_pd2nw_05v5_esd  area=41.5  perim=32
XD2    VSS  pad  sky130_fd_pr__diode_pw2nd_05v5_esd  area=23.4  perim=24

* ---- wiring ----
* 30 um met5 landing and its route down to the diodes, about 25 fF
Cwpad  pad  VSS  25f

.ends pad
