* ==============================================================================
* aperture_standin.spice   ideal decoder with known flop aperture
* ==============================================================================
* The aperture bench runs on this in place of the kit and the decoder. Its set flop
* takes md at m's rising edge delayed by t_set and its clear flop at m's falling edge
* delayed by t_clr, with a fixed clock-to-qs, so a flop's setup is -t and its hold is t.
* md is m inverted and delayed 500 ps at code 0 and 900 ps from code 16 up. md_stuck = 1
* holds md low and q_stuck = 1 holds qs low, for runs that must fail.

.param md_stuck = 0
.param q_stuck  = 0

* Gates are smooth steps, so the time step resolves every switching instant.
.func open(v) {0.5*(1 + tanh(v/0.02))}

* ---- devices of the bench's rxbuf stages ----
.model hl_n nmos level=1 vto=0.45 kp=200u
.model hl_p pmos level=1 vto=-0.45 kp=80u

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b hl_n w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b hl_p w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b hl_p w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8_lvt

* ---- decoder ----
* ngspice 45's T element read past its history table in this deck and aborted at random;
* LTRA models of the same lines showed no invalid read under valgrind (case 120/60 ps).
.model line500 ltra r=0 g=0 l={50*500p} c={500p/50} len=1
.model line900 ltra r=0 g=0 l={50*900p} c={900p/50} len=1
.model lineset ltra r=0 g=0 l={50*t_set} c={t_set/50} len=1
.model lineclr ltra r=0 g=0 l={50*t_clr} c={t_clr/50} len=1
.subckt decoder m code0 code1 code2 code3 code4 cal q rclk ringdiv VDD VSS
Cm m VSS 150f

* line, two matched lossless lines from one buffer
Bm  mb VSS V=v(m)
R6a mb l6 50
O6  l6 VSS f6 VSS line500
R6b f6 VSS 50
R10a mb l10 50
O10 l10 VSS f10 VSS line900
R10b f10 VSS 50
Bmd md VSS V=(1 - md_stuck)*(v(VDD) - 2*(open(v(code4) - 0.5*v(VDD))*v(f10) + open(0.5*v(VDD) - v(code4))*v(f6)))

* flop clocks
Rsa mb ls 50
Os  ls VSS cs VSS lineset
Rsb cs VSS 50
Rca mb lc 50
Oc  lc VSS cc VSS lineclr
Rcb cc VSS 50

* samplers: each follows md while its flop is open and holds from the flop's edge
Bhs VSS hs I=(v(md) - v(hs))*1m*open(0.5*v(VDD) - 2*v(cs))
Chs hs VSS 2f
Rhs hs VSS 1g
Bhc VSS hc I=(v(md) - v(hc))*1m*open(2*v(cc) - 0.5*v(VDD))
Chc hc VSS 2f
Rhc hc VSS 1g

* latch, set and cleared through 0.2 mS into 10 fF
Bset VSS qs I=(v(VDD) - v(qs))*0.2m*open(2*v(cs) - 0.5*v(VDD))*open(v(hs) - 0.5*v(VDD))*(1 - q_stuck)
Bclr VSS qs I=-v(qs)*0.2m*open(0.5*v(VDD) - 2*v(cc))*open(0.5*v(VDD) - v(hc))
Bstk VSS qs I=-v(qs)*1m*q_stuck
Cqs qs VSS 10f
Rqs qs VSS 1g

* outputs
Bq  q1 VSS V=v(qs)
Rq  q1 q 1k
Rrc rclk VSS 1k
Rdv ringdiv VSS 1k
.ends decoder
