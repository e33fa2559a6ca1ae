* ==============================================================================
* txdrv.spice         tapered line driver
* ==============================================================================

.subckt txdrv m pad VDD VSS

* ---- pre-drivers, fanout near 3.5 ----
* Three inversions in all, because rxbuf inverts once more and the lane must carry m upright
* from menc to the decoder. The gates total 3.2, 11 and 40 um, a fanout of 3.4 and 3.6.
Xp2 s2  m  VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
Xn2 s2  m  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3 s3  s2 VDD VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn3 s3  s2 VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- output stage ----
* Sized for about 150 ohm up and down at 0.4 to 0.6 V across the device, well
* above the triode figures of devtables tt, section 5 (815 and 3440 ohm um at
* 0.1 V). With R_T of 100 ohm at the far pad the swing is about 640 mV.
Xp4 pad s3 VDD VDD sky130_fd_pr__pfet_01v8 w=31  l=0.15 ad=8.99 as=8.99 pd=62.58 ps=62.58
Xn4 pad s3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.18 ps=18.18

* ---- wire estimates ----
* output stage gates, 30 um of met1
Cws3 s3 VSS 3f

.ends txdrv
