.. ==============================================================================
.. design-notes.rst    design failures met on the way, with cause and fix
.. ==============================================================================

============
Design notes
============

Each note records a failure met while the lane was built, its cause and its fix. Figures are from ngspice at tt
(1.8 V, 27 C) on the schematic unless a note says otherwise.

1. Transmitter
==============

1.1 menc symbol width error
---------------------------

The first encoder's symbols were 36 to 42 ps off their 500 ps width. Its local clock and inverted clock came
through two inverters and one inverter, so the mux's n and p pass devices switched about 50 ps apart. The
inverted clock now comes from one fast inverter and the true clock through an always-on pass gate matched to it,
which leaves under 3 ps of skew. Stronger select pull-ups and output pull-down brought the error to 8 ps
(menc_tb).

1.2 clkbuf duty error
---------------------

At a p/n ratio of 2.4 the first stage tripped below vdd/2, so the 60 ps input edges moved the two output edges in
opposite directions and the duty error was 6 ps. Both stages now use a p/n ratio of 2.8, close to the balanced
ratio of the device tables, and the error is 1.6 to 1.9 ps (clkbuf_tb).

1.3 txdrv output resistance over corners
----------------------------------------

At tt 27 C the driver's output resistance is 148 ohm up and 149 ohm down, but over the three corners at both ends
of the temperature range it runs from 124 to 199 ohm up and from 86 to 207 ohm down (txdrv_tb), against 150 ohm
within 20 %. The output devices sit in triode with 0.4 to 0.6 V across them. There the nfet's resistance follows
its mobility and rises 2.4 times from ff -40 C to ss 105 C, while the pfet's changes less with temperature and is
highest at ss -40 C. The pull-up spreads 1.6 times and the pull-down 2.4 times, so no width holds either within
120 to 180 ohm.
A series res_high_po leg that carries most of the 150 ohm, behind a wider switch, would leave mainly the
resistor's own spread. This stays open.

2. Channel
==========

2.1 Skin corner too low
-----------------------

A skin corner at 4.3 GHz, where the skin depth equals the line's thickness, put about 0.39 nH/mm into the R-L
branches, nearly the whole line inductance. The corner now sits at 25 GHz, which keeps that inductance near
0.08 nH/mm.

2.2 Dielectric fit low at 1 GHz
-------------------------------

A fit that minimised absolute error left G at 41 % of omega C tan(delta) at 1 GHz. A relative-error fit with
corners at 1 and 10 GHz is within 10 % from 1 to 10 GHz.

2.3 Ladder too slow in transient
--------------------------------

One set of skin and dielectric branches in every section took 11.6 s for 127 ns of transient. The two branch sets
now alternate between sections at twice their values, which keeps the line's totals and takes about 6 s.

2.4 Garbled netlists run quietly
--------------------------------

ngspice drops a malformed element with only a warning and reads a value such as 1.0x19q as 1.0. The channel tools
parse the netlist strictly and treat any ngspice warning as a failure.

2.5 The port named gnd
----------------------

ngspice makes every node named gnd the global ground, so the channel's gnd port is node 0 whatever it is tied to.
The lane ties it to 0.

3. Receiver front end
=====================

3.1 ESD diode series resistance
-------------------------------

With the plain sky130_fd_pr__diode_pd2nw_05v5 in the pad, a lane deck took 6.6 CPU minutes for its first 20 ns,
and some runs stopped at "time step too small" on that diode. Its model puts an area-scaled series resistance
(about 9 ohm for 64 um^2) in front of about 40 fF of junction, a 0.4 ps node inside the device. Beside the channel's
LC ladder the trapezoidal rule rings on that node, and the iterations per time point tripled (6023 against 2035
on a driver, pads, channel and termination alone). The pad now uses the kit's ESD forms of the same two junctions,
sky130_fd_pr__diode_pd2nw_05v5_esd and sky130_fd_pr__diode_pw2nd_05v5_esd, which carry a fixed 1.1 ohm outside the
junction. The same small deck then needs 2035 iterations, and the lane runs at about 2.3 CPU seconds per bit.

3.2 rxbuf feedback resistor
---------------------------

With Rf = 50 kohm the rxbuf eye was 455 ps, with 45 ps of crossing spread. Between edges the inverter output sits at
a rail, so Rf pulls the input toward the trip point during every run of equal symbols and the next edge lands early.
Rf = 75 kohm gave 466 ps. Values of 100 to 200 kohm cut the drift further but took more than 22 ns to settle after a
static line.

3.3 Miller capacitor in rxbuf
-----------------------------

A MIM across the first inverter, making it a charge amplifier, spread the crossings by 56 to 68 ps because of its
limited bandwidth and settled in about 7 ns. It was removed.

3.4 Lane polarity
-----------------

rxbuf has three inversions, and the first driver had four, so the decoder saw m upside down and decoded every bit
inverted. txdrv now has three stages (gate widths 3.2, 11 and 40 um, a fanout of 3.4 and 3.6).

3.5 rxbuf duty error and pattern dependence at ss
-------------------------------------------------

In the first lane at ss the far pad's 500 ps intervals stayed within 486 to 512 ps, but rxbuf spread them to 401 to
602 ps and its high pulses were 73 ps shorter than its low ones. Two causes added up. Rf closed a loop from y to x,
so the mean of y settled at the inverter's trip point, and the output's duty cycle became that trip point over VDD
(0.46 at ss -40 C 1.71 V). The same loop gave x an estimated effective time constant of 1.4 ns, so x moved by about
100 mV within a 1 ns run. Second, the regular-threshold input inverter had about 0.2 V of overdrive at ss -40 C and
took about 250 ps to swing y, so rxbuf's delay was 340 to 365 ps and every change in the pad's slope from the
neighbours moved it. A replica inverter with its input tied to its output now sets vb at the input inverter's trip
point, and a 13 kohm res_high_po centres x on vb behind a 400 fF MIM. Nothing in the signal path feeds back to x, so
the pad's mean lands on the trip point at every corner. The input inverter and its replica use nfet_01v8_lvt and
pfet_01v8_lvt, which brings rxbuf's delay under 190 ps at ss. With the replica alone and regular devices the
intervals at ss were still 81 and 68 ps off nominal (20 settling bits).

With a regular pfet in the second stage, rxbuf's own duty error still moved from about 1 ps at ss to 12 ps at ff,
because that stage answered a rising y 23 ps later than a falling one at ff but 7 ps sooner at ss. Widening the
input pfet (10.5 to 14 um) or changing the second stage's ratio moved both corners the same way. A pfet_01v8_lvt of
4.3 um at L = 0.35 um in the second stage gives ss and ff the same skew and leaves under 6 ps of duty error at every
corner. rxfront_tb with both neighbours switching then gives the figures below (schematic, 127 bits each).

======  ==================  ============  =============  ========
corner  boundary vs 500 ps  mid vs 1 ns   rxbuf eye      DCD
======  ==================  ============  =============  ========
tt      19.2 ps             17.8 ps       473 ps         5.8 ps
ss      22.6 ps             15.2 ps       466 ps         1.2 ps
ff      21.0 ps             12.4 ps       469 ps         0.9 ps
======  ==================  ============  =============  ========

The far pad alone contributes 12 to 17 ps of each figure. In five mismatch samples each at ss and ff the worst
figure was 27.6 ps (ss). The lane with this rxbuf decodes its 136 bits without error at every corner, and the
intervals of its v(mr), taken with the same measurement, are given below together with the lane's own figures
(schematic).

======  ==================  ============  =============  ===========  ==========
corner  boundary vs 500 ps  mid vs 1 ns   rxbuf eye      rclk jitter  energy
======  ==================  ============  =============  ===========  ==========
tt      25.1 ps             13.9 ps       465 ps         67.8 ps      13.9 pJ
ss      34.3 ps             18.3 ps       460 ps         83.6 ps      10.9 pJ
ff      27.9 ps             17.6 ps       463 ps         87.6 ps      17.7 pJ
======  ==================  ============  =============  ===========  ==========

The lane's v(mr) carries about 7 ps of duty error at ss against 1 ps at tt. About 2 ps of it is already at the far
pad, and rxbuf adds about 4 ps there. With a regular second-stage pfet the lane's figures were 30.3 and 13.8 ps at
ss and 33.9 and 25.2 ps at ff.

3.6 Quantized feedback in rxbuf
-------------------------------

A res_high_po of about 35 or 47 kohm from z back to x, which is in phase with x, cancelled most of the droop of x
within runs and brought the ff figures to 11 and 10 ps. The same resistor also feeds the output's mean back to x as
positive feedback at DC, so the duty error at ss rose to 15 to 19 ps, and retuning the input pfet only moved the
error from one corner to the other. It is not used.

3.7 rxbuf bias settling
-----------------------

Rb times the capacitance at x is 6 to 7 ns, so x takes about 30 ns to settle after a static line. With 20 settling
bits rxfront_tb measured edges still up to 20 ps off in its first 15 ns at ss. The bench now sends 40 settling bits.
In the lane the line toggles from the first clock edge, about 30 ns before the measured window. A shorter time
constant would settle sooner but moves x further within a 1 ns run.

4. Decoder
==========

4.1 Bottom-plate capacitor switch
---------------------------------

With the switch between the MIM's bottom plate and ground, code 1 was 17 ps faster than code 0, and code 0 was
inflated to 905 ps. An off bank's floating plate clamped on the switch's drain diode at every swing. The
transmission gate now sits on the stage node with the MIM to VSS, and the sweep is monotonic.

4.2 Twelve switch-limited stages
--------------------------------

The first line had twelve stages whose sources mirrored six and three times a bias branch while their switches
were small, so the switches set the slew. Raising the bias current 2.4 times moved tau by 7 %, and code 0 was
800 ps at tt, above the 700 ps that the range must reach. The line now has four stages, sources of three times a
branch (about 190 uA) that the switches carry three times over, and a 2.8 fF unit capacitor. Code 0 is 482 ps and
code 31 is 1184 ps at tt, with steps of 17 to 26 ps, and the range holds 700 to 800 ps at ss and ff at both
temperature ends without mismatch (ss -40 C: 658 to 1780 ps; ff 105 C: 384 to 853 ps).

4.3 Constant-gm bias and corner spread
--------------------------------------

The constant-gm reference's current goes as 1/(mu R^2), not 1/R, and a starved stage's delay is C times a
threshold over I, so the line does not scale as R times C. Its spread at code 31 between ss -40 C and ff 105 C is
about 2.1, against the 1.9 that the plan assumed, and steps reach about 36 ps at ss against the 30 ps of the
timing budget. A threshold-referenced bias was almost flat over temperature at tt but lost its headroom at ss
-40 C, where the pfet diode needs about 1.24 V. This stays open for the corner step.

4.4 MSB step under mismatch at ss
---------------------------------

At ss -40 C one mismatch sample in five steps 50.3 ps from code 15 to code 16, against 50 ps, while its other
steps stay under 38 ps. Code 15 uses three banks on each stage and code 16 one bank of four units, so the banks'
mismatch lands on that one step, and every step at ss is about 1.6 times its size at tt. This stays open with the
range at ff, because both come from the bias's spread over corners.

4.5 Clear flop glitch
---------------------

The clear flop's output rose to 1.0 to 1.2 V at every falling edge of m that found md high while q was 1. The
nine-transistor TSPC's output stage raced its own precharge and shared charge from its pfet stack. Both edge flops
now end in a static NAND4 or NOR4 gated by clk, d, the internal node and the reset, with clk next to the output.

4.6 dq and the latch buffer
---------------------------

dq was 245 ps, because q came through one inverter from the latch node that also drives both flop resets. q now has
its own two-inverter buffer from the latch node, and dq is 192 ps. The flops are released and reset from the
latch's second node, which flips last, so a set or clear pulse always outlasts the flip.

4.7 Recovered-clock jitter
--------------------------

rclk had 54 ps peak to peak in decoder_tb because the XOR's 0 path had one more inverter than its 1 path. A
splitter now passes the complement through an inverter and a gate held on. The four-stage line then showed 84 ps,
because its rising and falling edges reached the tap 53 ps apart. The mux's pfets were 2.4 um against 1.2 um
nfets, so l0 rose 32 ps later than it fell, and the stages' 2 um and 1 um switches turned on at different points of
their slow input ramps. With 3.6 um mux pfets, 3 and 1.5 um switches and a skewed pair of tap inverters the tap's
skew is under 4 ps at code 13, and rclk's jitter is 44 ps (decoder_tb, tt). The wider switches also shortened the
loaded stages, and code 31 at ff 105 C fell from 853 to 770 ps, below the 800 ps that the range must reach.

4.8 Ring half-period against tau
--------------------------------

The ring half-period exceeded tau by 19 to 24 ps, against the 10 ps that the calibration budget allows. md's edge
was slower than m's, because the line's output inverter (1.2/2.4 um) drove the flops' D pins, the mux, the settle
detector and the divider gate. An output pair of 1.2/3 um and 4/10 um brings the difference to 9.6 ps at code 14, just inside the allowance.

4.9 Divider start and skew
--------------------------

The divider left reset while its clock was still high, so it toggled at the release and the first ring half-period
read 773 ps against a true 795 ps. A NOR now holds the divider's clock low while the ring is open, and the reset
is released from the ring's select, so every count starts on the ring's first edge. ringdiv's rising edge also came
86 ps after its falling one, because a TSPC output rises only after its internal node discharges. Resized stages
and a skewed output inverter leave 2.7 ps.

4.10 Closing the ring on live data
----------------------------------

A ring closed while m toggles can trap three edges. The mux has a third branch with a constant input, and the ring
is closed only once a detector sees every line node at its hold level. A first version closed at once when the line
happened to be settled as cal rose, and an m edge caught by the mux while it switched could then be trapped. The
detector's last gate now also takes the hold select delayed by four slow inverters (about 320 ps at tt). A hold-age
chain at L = 0.8 um took 1.1 ns and was pulled below ground by the NAND4's Miller kick, so it uses L = 0.35 um.

4.11 Binary bank and constant-gm bias replaced
----------------------------------------------

Notes 4.3 and 4.4 left the range at ff 105 C and the MSB step at ss -40 C open. The bank is now 31 equal units,
thermometer-decoded inside the decoder and dealt round the stages, so every code adds one unit and no step carries
a major carry. The bias is a replica loop that holds 0.6 VDD across a res_high_po, so the stage current goes as
VDD over R and tau as R times C. The line's spread between its slowest and fastest corner is now 1.73 at code 0
and 1.84 at code 31, counted over both temperature ends without mismatch, against 2.1 to 2.6 before. The resistor's spread alone is 1.44
over the same corners and temperatures, and a 1 x 1.07 um MIM unit spreads 1.73 times between the cap corners
because the kit's edge bias dominates so small a plate. The unit is therefore 1.4 x 1.9 um.

4.12 Replica amplifier out of headroom at ss -40 C
--------------------------------------------------

The first amplifier had an L = 1 um pfet pair at 0.7 V common mode. Its VSG reached 1.05 V at ss -40 C, so its tail
had no headroom. The operating point still converged through gmin stepping, but from a supply ramp the loop stayed
off with vbn at 0.13 V. The pair now has L = 0.15 um, and the loop starts from a 1 us ramp at ss -40 C and at ff
105 C, with x within 7 mV of its reference.

4.13 Slow ramps and the edge after a short pulse
------------------------------------------------

With four stages an edge after a 500 ps pulse came 60 ps earlier than one after a 1000 ps pulse at tt (code 12),
because each node ramped for most of the pulse and had not settled when the next edge arrived. Eight stages brought it
to 8 ps but made code 0 too slow, and six stages are the compromise. The unit capacitors still lag their node
behind the minimum transmission gates, and with the gates shorted out the difference at tt fell from 26 to 8 ps.
Wider gates added their own capacitance to every node and made the difference larger. Decoupling of about 1.7 pF on
each bias line keeps the sources' kick out of the delay, and a further 10 nF changed no delay by more than 1.5 ps.

4.14 Temperature ends of a resistor-biased line
-----------------------------------------------

res_high_po rises 0.05 %/K, so the line is slower hot, unlike the logic. Code 31 is shortest at ff -40 C and code 0
longest at ss 105 C, and these two ends set the range. The rise-fall difference also changes sign with
temperature at ss, from 30 ps (falling edges slower) at -40 C to 23 ps the other way at 105 C, because the mux and
output inverters follow the pfet-to-nfet ratio.

4.15 Supply slope of the line at ss
-----------------------------------

The replica makes the stage current go as VDD, but at ss -40 C the line still slows by 35.6 ps at code 6 (746 to
781 ps) when VDD falls from 1.71 to 1.68 V, and by 24.4 ps at 105 C. Every stage and the mux slow by about 4 %, so
the switches, not the sources, carry the current for much of each ramp, and their drive goes as VDD less a
threshold. This is more than three times the 10 ps drift item and stays open. Wider switches, at the cost of
range, are the fix to try first.

4.16 Rise-fall difference through the mux at ss
-----------------------------------------------

At ss -40 C a falling edge of m took 27.6 ps longer through the line than a rising one (code 7, after 1000 ps
pulses), and at ss 105 C 30.3 ps less (code 5). The figures in this note come from the model's line deck for one
code at a 5 ps step, with every node's crossing timed (schematic, commit 5034ab1 and trial decks). The table gives
the falling edge's delay less the rising edge's in each part of the line, in ps.

=========  ========  ========  =====  ========
part       ss -40 C  ss 105 C  tt     ff 105 C
=========  ========  ========  =====  ========
mux        25.2      -24.2     -1.1   -15.1
stages     20.2      -3.8      20.9   12.6
Xob1       -25.2     -1.2      -16.7  -1.5
Xob2       7.5       -1.1      1.9    -4.0
line       27.6      -30.3     5.1    -8.1
=========  ========  ========  =====  ========

The mux carries most of the swing with temperature. Its trip point lies 79 mV below VDD/2 at ss -40 C and 25 mV
above at ss 105 C (DC sweep), and its pull-up is the slower side cold. The stages add delay to a falling edge
because the chain starts from the mux's fast edge and a stage's pfet switch needs its input further from the rail
than its nfet switch, and Xob1, whose trip point sits low on s6's slow ramp, takes most of it back. The mux's data
and ring branches are now twice as wide and its hold branch is small, which brought the mux's part to 16.7 ps at
-40 C and -18.7 ps at 105 C, and Xob1's nfet went from 1.8 to 2.3 um. Before the ring trim of note 4.17 the
line's difference was then 3.8 ps at ss -40 C, -38.4 ps at ss 105 C, -10.9 ps at tt and -21.2 ps at ff 105 C, so
the line is balanced where the margins were short and less so elsewhere. Widening Xob1's pfet instead doubled the
difference, and a wider Xob2 pfet alone slowed Xob1 and reached 10 ps.

4.17 Ring offset from the edges' history
----------------------------------------

With the widened mux and equal data and ring branches, decoder_tb read the ring half-period 11.0 ps over tau at tt
(code 16) and 10.9 ps at ss (code 8), beyond the 10 ps row. Every ring edge follows a pulse of about 750 ps, while
tau averages edges after 500 and 1000 ps, and an edge after 500 ps comes far earlier than one after 1000 ps (note
4.13) while 750 and 1000 ps differ little. The ring branch is now an eighth stronger than the data branch, and
decoder_tb reads 5.5 ps at tt (code 15), 5.6 ps at ss (code 8) and 5.8 ps at ff (code 23). A quarter stronger gave
2.5 ps at tt and -0.1 ps at ss. The trim also lengthens tau at ss by about 6 ps against the 7.4 ps offset that the
target's reset value assumes, which takes that much from the late margin (design note 8.3).

4.18 Unit charge at the top of the swing at ss -40 C
----------------------------------------------------

At ss -40 C and code 8 an edge after a 500 ps pulse is 37 ps (rising m) and 25 ps (falling m) earlier than one
after a 1000 ps pulse (line deck at a 5 ps step, commit ccee78a). On a rising node the transmission gate's nfet
turns off as the unit passes about 0.9 V, so the rest of the unit's charge comes through the 0.42 um pfet alone,
with a time constant of about 170 ps. The node itself stalls near 1.6 V while it feeds the unit. 500 ps after s2
rose, s2 stood at 1.64 V and its unit at 1.45 V, against 1.70 and 1.69 V after 1000 ps, so the next falling edge
starts with less charge and comes early, about 5 ps a unit. A 100 ohm switch across each enabled gate took the
difference to 12 and 7 ps but made code 8 a quarter slower, so the gate also hides part of the unit from the ramp
at ss -40 C. A 0.84 um pfet took 4 and 7 ps off and made code 8 9 % slower, and low-Vt gates took off 2 to 3 ps. A
unit switched at its bottom plate by an nfet with its full gate drive, with the floating plate of note 4.1 given a
defined level, is the next candidate.

4.19 Pull-up switch and the supply slope
----------------------------------------

At ss -40 C the stage's 3 um pfet switch limits its pull-up: with the output held at VDD/2 it passes 212 uA against
317 uA through the nfet side, and 5.2 % less at VDD - 30 mV, against 2.9 % with a 6 um switch (operating point,
schematic, commit 5034ab1). A 6 um switch took only 2.3 ps off the line's 31 ps supply slope at code 7, because the
mux, every stage and both output inverters each slow by 3.5 to 4.5 % for 30 mV, and it slowed the mux's edges into
the first stage by 6 and 16 ps. It was not kept.

5. Deserialiser
===============

5.1 q sampled too late
----------------------

In the first des4 rclk and the /2 clock each passed two buffer inverters, so the samplers closed 290 ps after rclk
rose at tt and left about 200 ps of q's hold, less than 100 ps at ss. The /2 divider is now clocked straight from
rclk and the samplers from its two outputs, and they close 216 ps after rclk at tt (292 ps at ss, 177 ps at ff).

5.2 Kit inverter pin order
--------------------------

The kit's clkinv_1 was first wired as if its pins were A Y VGND, but its order is A VGND VNB VPB VPWR Y. The logic
supply drew 10 mA at DC in des4_tb. The same slip was in the first lane deck, and both now use the kit's order.

6. Benches and tools
====================

6.1 Print step sets the time step
---------------------------------

A transient with a 1 or 2 ps print step forces ngspice to take steps no longer than that, and a 50 ns TX chain
took nearly five minutes. Benches give a print step of 5 ps or more and a separate largest step.

6.2 Time step of the decoder-alone decks
----------------------------------------

The model's line decks ran with a 50 ps print step, which also caps ngspice's step. Against a 5 ps step on the
same 32-code data deck (tt, schematic, commit 3316d45), their data delays read 6 to 9 ps long, up to 20 ps on
single edges, and against a 10 ps step on the ring deck the ring half-period read 9.6 ps long. A 20 ps step reads
the data delays 1 to 3 ps long and the ring 2.6 ps long, and a 10 ps step stays within 1 ps of 5 ps on the data
deck. The line decks now use 20 ps, the lane deck's step, so that the model and the lane read the line alike. The
sweep in delayline went from 5 to 10 ps, which moved max_ps by 3 ps and step_ps by 0.7 ps at tt, and its data-edge
classes keep 5 ps. KLU gives the same waveforms to the last printed digit and takes 17 % off a line deck and 43 %
off decoder_tb. des4_tb is too small to gain from it.

6.3 fT from the operating point
-------------------------------

The device tables' first fT was about 60 % high, because the BSIM4 operating-point cgg leaves out the overlap
capacitance (1.55 fF against 2.51 fF from the AC gate current at W = 2 um, L = 0.15 um, VGS = 0.9 V). Cgg now
comes from the small-signal gate current at 1 MHz.

6.4 wrdata reader speed
-----------------------

Parsing every field of a 130,000-row waveform in Python took 2.3 s. The reader uses numpy's loader and goes line
by line only after a failure, to name the bad line.

6.5 The step cap, not the print step
------------------------------------

Notes 6.1 and 6.2 took the print step as a cap on ngspice's step. That holds only for a transient that gives no
largest step. Once one is given, the print step does not bear on the time points. clkbuf_tb at tt -40 C read every
figure the same to the last digit with a 1 ps and a 5 ps print step under a 20 ps cap, and a delayline deck at tt
27 C with print steps of 40 and 20 ps in place of 10 and 5 ps took 3,386 and 1,801 time points against 3,388 and
1,803 and read every figure the same to 0.001 ps. delayline's class figures, which note 6.2 placed at a 5 ps step,
have been read at its 20 ps cap. In a deck that gives a cap, the cap alone sets the cost and the accuracy.

These were probe runs at commit 4586db1, each run alone by ngspice with only the tran line changed. The clkbuf_tb
probe was the run.sp that ``signoff sim`` wrote for the bench (schematic). The delayline probe was the bench's deck
behind the header and netlist that ``signoff sim`` wrote for bench lane at tt (extracted decoder, no mismatch).

6.6 Block benches on 2 and 5 ps caps
------------------------------------

clkbuf_tb, menc_tb and txdrv_tb capped ngspice's step at 2 ps, ser4_tb and rxfront_tb at 5 ps and des4_tb at
20 ps, so most of their time points fell between edges, where nothing moves. The caps are now 10 ps, and 30 ps in
des4_tb. Print steps that linearize reads as its grid stay as they were (1 ps in menc_tb, txdrv_tb and des4_tb,
2 ps in ser4_tb and rxfront_tb). A 20 ps cap in clkbuf_tb and ser4_tb, and a 40 ps cap in des4_tb, moved figures
by 3 to 6 ps in probe runs and were not kept.

The table compares ``signoff sim signoff/hayline.toml BENCH --corner tt`` before (commit 4586db1) and after
(commits 1edf446 and f461a58), with the user CPU time of the whole command at both temperature ends where the
rows name them. The cells are schematic. Each pair ran on 8 cores shared with other simulations, so a time can
read up to about a third high, and the later runs of ser4_tb and des4_tb met the heavier load.

==========  ====  ============  ===========  =========================================
bench       runs  CPU before    CPU after    largest change of a printed figure
==========  ====  ============  ===========  =========================================
clkbuf_tb   2     69.3 s        23.9 s       1.6 ps (rise_250m_ps at -40 C)
ser4_tb     2     167.0 s       125.4 s      2 ps (hold_ps)
menc_tb     2     39.4 s        12.0 s       1 ps (symbol_error_ps at -40 C)
txdrv_tb    2     29.5 s        8.5 s        0.3 ps (fall_ps), 3 mV (far_swing_mv)
rxfront_tb  1     36.4 s        20.6 s       0.13 ps (interval_boundary_ps)
des4_tb     2     271.1 s       195.8 s      2 ps (hold_ps at -40 C)
==========  ====  ============  ===========  =========================================

Every row met before is met after, with the same bits and errors. As a probe, one ser4_tb run at -40 C took
46.7 s against about 80 s in the bench, and des4_tb at the 30 ps cap took 10,117 time points against 12,939.

6.7 Waves kept by the decoder decks
-----------------------------------

delayline and the lane deck kept every node of the extracted decoder, the channel and the other cells at every time
point, though they read two and twelve waves. Each now saves only those waves. Bench delayline at tt (ten runs,
``signoff sim signoff/hayline.toml delayline --corner tt``, extracted) took 1,858 CPU seconds on commit 83c6114
against 1,988 on commit 4586db1, the two benches running side by side, and read all 540 printed figures the same.
At ss it took 1,717 against 1,813 CPU seconds, one after the other, with the same 540 figures. The lane deck of
bench lane at tt (commit 4586db1, extracted) took 803 against 839 CPU seconds as two probes side by side, and both
read every transistor figure that the bench prints (errors, bits, eyes, rclk jitter, energy, intervals and
margins) the same to four digits.

6.8 Steps and methods tried on the decoder decks
------------------------------------------------

Three changes to the decoder decks cost accuracy or time and were not kept. Each was a probe of the decks that
``signoff sim`` wrote at tt on commit 4586db1, extracted, against the same deck unchanged.

==============================  ================================  =======================================
change                          time                              figures
==============================  ================================  =======================================
delayline sweep, 80 ps cap      6 % less, 24 % fewer time points  max_ps 6.8 ps and step_ps 2.6 ps higher
lane deck, 40 ps cap            6 % less CPU time                 rclk_jitter_ps 3.8 ps higher, lane_margin_late_ps 3.0 ps lower
delayline, Gear integration     35 % more, 19 % more time points  not compared
==============================  ================================  =======================================

In both decks the time goes to the edges, where the truncation error and not the cap sets the step. The sweep
takes 4.4 Newton iterations a time point and spends three quarters of its time loading the devices (ngspice's
rusage), so a larger cap saves only the cheap steps between windows.

6.9 CI's run time over its budget
---------------------------------

With the extracted decoder in every bench and every bench running its own decks, a CI run needs more CPU time than
its budget of 200 CPU minutes on 8 cores. The table gives the user CPU time of one ``signoff sim
signoff/hayline.toml BENCH --corner tt`` on this machine, before (commit 4586db1) and after the changes of notes
6.6 and 6.7, and the runs that a CI run makes: the corners, temperatures and samples of the bench's rows, and a
planted fault's rerun of its row. The last two columns give the CPU minutes of a whole CI run of the bench. The
machine's 8 cores were shared with other simulations throughout, which reads CPU times high (a delayline run took
181 to 199 s here against 87 to 100 s in CI). The model found no earlier runs in ``build/reuse``, so it ran its own
front end and line decks. lane was measured only before and lane_fast only after (commit 9b132ca). delayline at ff
is taken as the mean of tt and ss, and the six runs of signoff/decoder.toml, which carry no samples, as 0.6 of a
corner.

===========  ===========  ==================  ==================  =========  =========
bench        runs in CI   CPU at tt, before   CPU at tt, after    CI before  CI after
===========  ===========  ==================  ==================  =========  =========
lane         3            31.9 min                                95.7       95.7
lane_fast    1                                26.7 min            26.7       26.7
model        3 + fault    21.9 min                                87.6       87.6
delayline    30 + 6       33.1 min            31.0 min            114.0      106.5
decoder_tb   3            6.8 min                                 20.3       20.3
aperture     3            0.7 min                                 2.1        2.1
clkbuf_tb    6            1.16 min            0.40 min            3.5        1.2
ser4_tb      6            2.78 min            2.09 min            8.3        6.3
menc_tb      6            0.66 min            0.20 min            2.0        0.6
txdrv_tb     6            0.49 min            0.14 min            1.5        0.4
des4_tb      6 + fault    4.52 min            3.26 min            18.1       13.1
rxfront_tb   3            0.61 min            0.34 min            1.8        1.0
logic        1 + fault    2.8 min                                 5.5        5.5
flow         1            51.1 min                                51.1       51.1
===========  ===========  ==================  ==================  =========  =========

delayline took 30.2 CPU minutes at ss before the change and 28.6 after. The lane deck's saving of note 6.7, about
0.6 CPU minutes a run, is left out of the table. The benches add up to 438 CPU minutes on this machine
before and 418 after, leaving out the tests and the decoder's DRC, LVS and extraction. The CI run of commit
5d45dfd took 259 CPU minutes with the model taking its front-end and nominal line runs from the lane, about 0.67
of what the same benches take here. By that ratio a CI run should now take about 280 CPU minutes and, against the
40.6 minutes of that run, about 44 minutes on 8 cores. On 2 cores it would take over 140 minutes.

Most of the excess lies in the lane benches' front-end and nominal line decks (about half of lane and lane_fast),
the lane decks themselves, the model's runs and the delay line's 36 runs. A larger cap makes neither the lane deck
nor delayline cheaper without moving their figures (note 6.8). The flow took 51 CPU minutes here on eight threads, 28 of them in the
top's detailed route, against 24 in all on a quieter machine (note 11.12). Its thread count was not changed.

6.10 Where a bench's CPU time goes
----------------------------------

Every ngspice run of the large benches was timed on its own (user and system time) inside ``signoff sim
signoff/hayline.toml BENCH --corner tt`` on commit fde6385, extracted decoder, with ``HAYLINE_WORKERS=1`` for lane
and 2 for model. Other simulations shared the 8 cores at a load of 5 to 14 throughout, so two runs of one deck
can differ by 10 to 20 %. The table gives the CPU seconds of each part.

=========  =========================================  ===============================
bench      part                                       CPU, s
=========  =========================================  ===============================
lane       lane deck                                  810
lane       front end                                  225
lane       nominal line: ends, band, ring0, ring1     58, 104, 70, 90
model      front end                                  272
model      nominal line: ends, band, ring0, ring1     70, 107, 73, 90
model      ten mismatch draws, two temperature ends   48 to 69 each, 712 in all
model      two supply runs                            21 and 29
delayline  one run                                    170 to 206, about 70 of it the data and ring deck
des4_tb    one run                                    100
=========  =========================================  ===============================

Bench lane took 23.0 CPU minutes and bench model 23.4, the logic's calibration and the model's lanes less than
half a minute of either. A line deck (ends, 36.5 ns at a 20 ps cap) takes 2,097 time points and 8,380 Newton
iterations, two thirds of its time in loading the devices, and a time point where the line rests costs about
half the average. The extracted decoder's 841 transistors set the cost of every deck that holds it: the front
end ran in 7 s with a 30 fF capacitor in the decoder's place. des4_tb's time is all in its transient (2,044
equations, 10,117 time points), not in the control block that reads it. ngspice's device bypass
(``.options bypass=1``) took no time off a line deck and moved md's edges by up to 0.25 ps, and is not used.

6.11 The decoder's input stage as the front end's load
------------------------------------------------------

The front end simulated the whole extracted decoder behind rxbuf, though it reads only mr, and the line, flops
and divider behind m switched on every edge. ``hayline/frontend.py`` now keeps from the decoder's netlist the
transistors whose gates sit on m, every transistor channel-connected to them, and every capacitor on their nets,
with a far end outside them taken to VSS. The nets that these transistors read but do not drive (md, qsb, cal_n
and the mux selects on the extraction) are held at their levels from an operating point of the same deck with
the whole decoder, and a port that no kept transistor touches gets 1 Gohm to VSS. On the extraction this keeps
65 of 841 transistors. The stage is found from the netlist at every run, so a redrawn decoder brings its own,
and a schematic decoder, built of subcircuits, stays whole.

The table compares the fit's terms from the whole decoder and from the input stage, each from its own front-end
deck, run outside signoff on the header and netlist that ``signoff sim`` wrote for bench lane at tt (commit
fde6385) and on the same netlist under the ss and ff corners' models, supplies and temperatures.

==================  ========  ========  ========  ========  ========  ========
term, ps            tt whole  tt stage  ss whole  ss stage  ff whole  ff stage
==================  ========  ========  ========  ========  ========  ========
delay               367.961   367.890   433.934   433.771   335.095   334.968
polarity            -4.477    -4.642    0.039     -0.130    -3.329    -3.471
history2            -5.703    -5.558    -5.426    -5.216    -6.204    -6.056
history3            -4.276    -4.182    -3.972    -4.196    -4.482    -4.398
history4            -1.569    -1.541    -1.206    -1.479    -1.613    -1.627
polarity_history2   -0.552    -0.499    -0.387    -0.389    -0.696    -0.571
neighbour_a         -4.631    -4.629    -5.531    -5.468    -4.084    -4.073
neighbour_b         -4.814    -4.815    -5.521    -5.532    -4.252    -4.268
residual rms        2.443     2.415     2.691     2.665     2.482     2.461
eye of the run      460.332   460.413   462.502   462.019   463.785   464.079
==================  ========  ========  ========  ========  ========  ========

Every term moves by 0.27 ps or less and the run's eye by 0.48 ps or less, and at tt every crossing in the fit's
window by 0.53 ps or less. The front end took 31.6 CPU seconds in bench lane (13.3 for the operating point and
18.3 for the transient) against 225, and as probes 34 s against 244 s at ss and 32 s against 260 s at ff. At
1.25 Gb/s (bench lane_fast at tt) the terms move by up to 0.47 ps and the run's eye by 1.9 ps, because m's edges
there meet md's more often, and the held levels leave out md's coupling to m. lane_fast's model margins moved by
1.4 and 1.5 ps there, and no row reads them.

6.12 Ring windows and waves of the line decks
---------------------------------------------

A ring window held six planned half-periods and 0.3 ns, though the half-period is read from the third to the
fifth md edge after the code change, and the first of those comes within a half-period. Each window now holds
five and 0.3 ns. The first window of a deck keeps six, because the ring's first edge comes about 3.3 ns after
cal at tt, near that window's start, and a slower start must still leave it five edges. As a probe, ring0 of
bench lane at tt (commit fde6385) with every window at five read each half-period within 0.22 ps of the deck
unchanged and took 60 against 70 CPU seconds. The line decks also keep only m and md, the two waves they read.
In bench model at tt the draw, temperature and supply runs then took 672 against 762 CPU seconds, and the four
nominal line decks 287 against 344.

The shorter windows were taken out again after the CI run of commit 53612ee. There the planted fault
circuit_code_bits_reversed stopped bench model at tt ("ring window at 3.061e-08 s: 4 md edges, 5 needed") instead of
failing row margin_early_typical, because with the code bits reversed the ring runs far from its planned
half-period, and the sixth half-period had been the slack for it. The decks again hold six half-periods and 0.3 ns
in every window, as in the CI run of commit d38cf1e, where the fault was caught; they keep saving only m and md.

6.13 delayline's data and ring deck
-----------------------------------

The second transient of a delayline run started its data edges at 2 ns and timed eight ring periods from 18 ns,
to 34 ns. The operating point already holds m low for as long as needed, so the edges now start at 0.5 ns. The
ring's periods after its first agree within 0.6 ps, and it is now timed over four periods from 16.5 ns, the run
ending ten half-periods of tau after 18.5 ns (about 26 ns at tt). As probes of that transient alone, on the deck
of run 1 of bench delayline at tt -40 C (commit fde6385), the ring read 731.47 ps against 731.52 ps and
distortion_ps 30.678 ps against 30.624 ps, and the transient took 58.4 against 69.1 CPU seconds. The shift alone
read every figure the same to 0.005 ps.

6.14 The flow's idle threads
----------------------------

OpenROAD's OpenMP threads spin while they wait, and on a loaded machine that can cost CPU time for no result. The
flow was run twice side by side at a load of about 14 through ``signoff sim signoff/hayline.toml flow``, once on
commit fde6385 and once on commit e186f13 with ``OMP_WAIT_POLICY=PASSIVE`` exported from both configurations.
Both gave setup slack 0.083 ns, hold slack 0.113 ns, 0 route violations, 0 antenna nets, 952,750 um2 and 64 %
utilisation. They took 47.8 and 46.2 CPU minutes, of which the top's detailed route took 25.6 and 23.7 and the
lane's global route 6.5 and 6.7. The difference is within what two runs of one deck differ by here, so the
setting was not kept. The flow's CPU time is work, mostly the top's detailed route, and not waiting.

6.15 CI's run time after these changes
--------------------------------------

The table gives the CPU minutes of one ``signoff sim signoff/hayline.toml BENCH --corner tt`` before (commit
fde6385) and after (commit e186f13, whose decks commit 36096f2 keeps on the extraction), extracted decoder, with
the machine shared as in note 6.10. des4_tb and the flow, whose deck and configuration are unchanged, were not run
again. The last two columns give the CPU minutes of a whole CI run of the bench, before from note 6.9's last
column, and after with each run saving what its decks saved at tt. The lane decks, unchanged, are counted as
unchanged, and delayline saves 10.7 s a run (note 6.13).

==========  ===========  ==========  =========  =========  =========
bench       runs in CI   tt, before  tt, after  CI before  CI after
==========  ===========  ==========  =========  =========  =========
lane        3            23.0        18.2       95.7       84.7
lane_fast   1            20.7        17.6       26.7       22.9
model       3 + fault    23.4        16.9       87.6       61.8
delayline   30 + 6       30.5        25.6       106.5      100.1
des4_tb     6 + fault    3.4                    13.1       13.1
flow        1            47.8                   51.1       51.1
others                                          37.3       37.3
total                                           418        371
==========  ===========  ==========  =========  =========  =========

delayline took 26.5 CPU minutes at ss before and 25.2 after. At tt and ss its 32 codes' tau, min_ps, max_ps,
step_ps and min_step_ps read the same to the last printed digit, and distortion_ps moved by at most 0.17 ps at tt
and 0.14 ps at ss, where the row's worst (sample 4 at -40 C) read 47.437 ps against 47.515 ps. Every transistor
figure of benches lane and lane_fast at tt read the same. Bench lane's model figures moved by 0.38 ps or less
(margin_agreement from 2.39 % to 2.20 %), and bench model's margins by 0.44 ps (margin_early_ps) and 0.05 ps
(margin_late_ps), with the same codes and calibration time. Every row met before is met after.

The benches now add up to about 371 CPU minutes on this machine against 418, about 11 % less. The CI run of commit
d38cf1e took 422 CPU minutes and 66 minutes of wall time on a loaded machine. Scaled alike, a CI run should now
take about 375 CPU minutes and 59 minutes of wall time, and on a quiet machine (note 6.9's ratio of 0.67) about
250 CPU minutes and, on 2 cores, over 120 minutes, still over the budget. The rest lies in the decks that hold the
extracted decoder, whose 841 transistors at 20 and 40 ps caps set their cost: delayline's 36 runs, the lane decks
and model's twelve draws.

6.16 decoder_tb's search and saved waves
----------------------------------------

decoder_tb's bisection tried one code a pass, and then ran its last upper code and the code below it once more
(passes 6 and 7) to take the nearer of the two to 750 ps. The bisection had already tried both, so those two
transients repeated runs of the same deck. The search now keeps each tried code's tau and compares the two from it.
At tt it runs five transients (codes 15, 7, 11, 13 and 14) where it ran seven. The deck also kept every node of the
extraction through the search and through the data run, about 129 ns at a 20 ps cap and 7,641 time points at tt.
The search now saves m and md, and the data run adds q, rclk, ringdiv and sel_r, the waves that it reads.

``signoff sim signoff/hayline.toml decoder_tb --corner tt`` (extracted) read all thirteen figures the same to the
last printed digit on commit efb910e as on commit b907df8 (code 14, 0 errors in 64 bits, dq_ps 378.09,
ring_minus_tau_ps 5.8008, ring_live_error_ps 0.0046562, rclk_jitter_pp_ps 52.53). The command took 290.1 CPU
seconds against 415.7, user and system time, both on the 8 shared cores at a load of 7 to 14.

6.17 Operating points from source stepping
------------------------------------------

Every transient of the decoder decks starts from an operating point, and on the extraction ngspice's direct Newton
try fails there, so it steps gmin, and dynamic gmin stepping often fails before true gmin stepping finds the point.
As probes of ``op`` alone (commit b907df8, extracted), the sweep's operating point of delayline at tt -40 C,
mismatch sample 1, took 1,854 iterations and 11.7 s, and with ``noopiter gminsteps=0``, which goes straight to
source stepping, 399 iterations and 2.9 s. decoder_tb's operating point at tt took 1,583 iterations against 206.
Both decks now start every operating point from source stepping.

The methods agree within 1 mV on every node that a supply or an input holds, and they differ on two kinds of node
that the operating point leaves free. The SR latch's qs is bistable. In delayline's ten runs at tt gmin stepping
left it set in mismatch sample 1 at -40 C, near its midpoint (0.84 to 0.92 V) in samples 2 and 4 at -40 C and
sample 2 at 105 C, and cleared in the other six, and at ss it left it set in five runs. Code 0's window is the
sweep's first, and the latch's start moved its tau. The cleared state is the one that every later window finds,
after the falling edge before it, so delayline now holds qs at 0 (``.ic``) while the operating point is found. The
floating plates of disabled units settle only on leakage, at 0.89 V from gmin stepping and 0.41 V from source
stepping in decoder_tb at code 14.

The table gives code 0's tau in every run of ``signoff sim signoff/hayline.toml delayline --corner tt`` and
``--corner ss`` whose latch had not started cleared, on commit b907df8 and on commit 0449f63 (extracted decoder),
which also carries note 6.18. In the other eleven runs code 0 read the same within 0.003 ps.

===================  =====================  ==============  =============
run                  latch at the sweep's   code 0 before,  code 0 after,
                     first operating point  ps              ps
===================  =====================  ==============  =============
tt -40 C, sample 1   set                    518.583         519.468
tt -40 C, sample 2   0.84 V                 515.801         516.066
tt -40 C, sample 4   0.85 V                 519.800         519.289
tt 105 C, sample 2   0.92 V                 546.816         545.880
ss -40 C, sample 2   set                    670.286         669.739
ss -40 C, sample 3   set                    675.022         674.040
ss -40 C, sample 5   set                    676.350         676.728
ss 105 C, sample 1   set                    689.541         689.100
ss 105 C, sample 2   set                    685.202         685.138
===================  =====================  ==============  =============

The other codes' tau moved by at most 0.13 ps at tt and 0.39 ps at ss, but for sample 2 at ss -40 C, which note
6.20 explains. min_step_ps moved with code 0, by 0.947 ps in sample 2 at tt 105 C and by 1.372 ps in sample 3 at ss
-40 C, where code 1 also moved by 0.39 ps. The rows' worst figures moved by 0.005 ps or less, because each comes
from a run that had started cleared or from another code: delay_min 549.223 and 690.406 ps, delay_max 1047.90 and
1352.15 ps, delay_step 25.010 and 34.905 ps and delay_monotonic 9.875 (9.870 before) and 11.130 ps, at tt and ss.

decoder_tb at tt (commit 0449f63 against efb910e) read ring_minus_tau_ps 5.8533 against 5.8008, ring_live_error_ps
0.050969 against 0.0046562 and ringdiv_skew_ps 38.425 against 37.324, with the same code, errors, dq_ps and rclk
jitter, and tau_ps and the setup and hold within 0.01 ps. Its latch started cleared with both methods, so these
moves come from the nodes that the operating point leaves free, such as the units' plates.

6.18 delayline's data and ring deck, shorter at both ends of the ring
---------------------------------------------------------------------

The second transient raised cal at 12.5 ns, 1.2 ns after the last md edge at tt, timed the ring from 16.5 ns and
ended 2 ns after ten half-periods of tau from 16.5 ns, the latest that the fifth rise can come. cal now rises at
11.8 ns, 0.5 ns after that edge, and the ring is timed from 15.8 ns, so the closure and the ring keep their times
from cal. The run ends 0.6 ns after ten half-periods of tau, which still holds a ring 60 ps a half-period slower
than tau, and a slower ring stops the run at the ring's check. The data deck now ends at about 23.9 ns at tt,
against 26.0.

As probes of mismatch sample 1 at tt -40 C (commit 0449f63, which also carries note 6.17, against commit b907df8),
the data deck took 1,301 time points and 5,059 transient iterations against 1,406 and 5,434, ring_half_ps read
731.591 against 731.466 and distortion_ps 30.545 against 30.678. Over the ten runs at tt (note 6.17's command),
ring_half_ps moved by 0.027 to 0.125 ps and distortion_ps by at most 0.133 ps, and the row's worst, sample 4 at
-40 C, read 34.597 against 34.640 ps.

6.19 Cheaper decks tried and not kept
-------------------------------------

Windows that grow with the code (2.6 ns at code 0 and 26 ps more a code, so each code rests as long after its md
edge as code 31 does at ss 105 C) took the sweep from 108.8 to 96.1 ns. As a probe of sample 1 at tt -40 C (the
deck of commit b907df8 with these windows), the sweep took 3,182 time points and 15,256 transient iterations
against 3,502 and 16,244, 6 % of the sweep's iterations and 4 % of the run's. Codes 4, 8 and 29 moved by -1.48,
-1.21 and -1.76 ps, others by up to 1.04 ps, and min_step_ps by -1.27 ps. Moves of that size also come from the
sweep's step error alone (note 6.20), so they need not mean that the line remembers the last window, but they pass
1 ps for about 4 % of a run, and the windows keep 3.4 ns.

Source stepping with the latch left free moved code 0's tau of the same run by 0.89 ps, which led to the ``.ic`` of
note 6.17.

Devices were not taken out of delayline's decoder as the front end does (note 6.11). Each mismatch sample draws
every device's deviations in netlist order (the kit's ``AGAUSS`` in each instance), so a netlist without the flops
and divider would draw a different sample for every device after the first one removed. decoder_tb reads every
output of the decoder, and its data run is bound by its 20 ps cap (7,641 time points over 129 ns at tt), which note
6.2 set for the line's edges, so neither was changed.

6.20 The two decks' cost after notes 6.16 to 6.18
-------------------------------------------------

The table gives the user and system CPU time of ``signoff sim signoff/hayline.toml BENCH --corner CORNER``
(extracted decoder) before the changes (commit b907df8) and after them (commit 0449f63), and the Newton iterations
that ngspice's ``rusage`` counted in probes of one run of the same decks (delayline at tt -40 C, mismatch sample 1,
and decoder_tb at tt). The 8 cores were shared with other simulations at a load of 10 to 14 throughout, and a probe
of decoder_tb's deck of commit efb910e took 7.3 ms of CPU time an iteration where the probe of commit b907df8 took
9.7 ms, so the iterations are the steadier measure. decoder_tb at ss stopped as before, with "q does not follow m
within a symbol in bit 7", and was not run at ss on commit b907df8, nor delayline at ff.

==========  ======  ====  =============  ============  =================  ================
bench       corner  runs  CPU before, s  CPU after, s  iterations before  iterations after
==========  ======  ====  =============  ============  =================  ================
delayline   tt      10    1,743          1,575         25,464             22,022
delayline   ss      10    1,642          1,648
decoder_tb  tt      1     416            299           43,948             35,651
decoder_tb  ss      1                    332
decoder_tb  ff      1     312            258
delayline   ff      10                   1,506
==========  ======  ====  =============  ============  =================  ================

On commit efb910e, with note 6.16 alone, decoder_tb took 290 CPU seconds at tt and its probe 39,367 iterations, so
the two search transients that it no longer repeats took 4,600 iterations with their operating points, and source
stepping (note 6.17) took 3,700 more off the six operating points left. At ss delayline's codes, min_ps, max_ps,
step_ps and min_step_ps moved with the latch's start (note 6.17) and in one run with the sweep's step (below),
ring_half_ps by at most 0.11 ps, and the row's worst distortion_ps, sample 4 at -40 C, read 47.329 against 47.437
ps. Every row met before is met after, at tt and at ss, and line_distortion, missed before, is missed by the same
within 0.11 ps.

At ff, decoder_tb read ring_minus_tau_ps 9.2825 against 9.3749 and ring_live_error_ps 0.25594 against 0.16094, with
code 22, 0 errors and every other figure within 0.09 ps, though its latch started set after source stepping and
cleared after gmin stepping. delayline at ff ran on commit 0449f63 alone, and its rows' worst figures (delay_min
453.41, delay_max 807.65, delay_step 21.28, delay_monotonic 3.635 and line_distortion 42.215 ps) lie within 0.5 ps
of those that the hayline overview, section 2.3, gives from the CI run of commit 5d45dfd.

In sample 2 at ss -40 C code 15 read 1.92 ps more and code 16 0.73 ps less after the change, with every other code
but code 0 within 0.08 ps. A 39 ps cap in place of 40 ps on the sweep, which leaves the circuit as it is, moved
that run's codes by up to 4.6 ps on commit b907df8, and at 39 ps the decks of both commits read codes 15 and 16 the
same to 0.005 ps. The sweep's 40 ps cap leaves a few ps of step error on each code's tau (note 6.2), and a small
change of state can shift a code's time points and with them that error.

A delayline run now takes 13 % fewer iterations and a decoder_tb run 19 % fewer. Scaled from the CI run of commit
53612ee, where delayline's 30 runs took about 90 CPU minutes and decoder_tb's three about 39, a CI run should spend
about 80 and 30 CPU minutes on them, and the six delayline runs of signoff/decoder.toml save alike. What is left in
both decks is their edges and the time that their rows must cover. delayline's sweep spends 16,246 iterations on 32
windows of 3.4 ns and 280 on its operating point. decoder_tb's data run covers two closures of the ring, each about
28 ns, and the 67 bits between them, at the 20 ps cap that bounds its 7,641 time points.

6.21 des4_release's stand-in
----------------------------

The test's ideal des4 and logic cells first gave a D input that read 2.8 V and flops 1 ns slow. ngspice's node
names are not case-sensitive, so a bridge's digital node d was the cell's analog pin D, and d_dff adds its own
rise and fall delays, 1 ns unless set. Digital nodes now end in _e and every flop sets both delays. Its bridges
also saw a crossing only at the next time step, up to the bench's 30 ps cap, so the test's runs cap the step at
1 ps.

7. Logic
========

Figures in this section are from the logic bench (cocotb on Icarus, nominal stand-in line, seed 1).

7.1 A stale grant taken as the answer
-------------------------------------

seq raised a new request a few wclk after ready, while the far sender's grant from the last calibration was still
high in the sideband flops and the synchroniser. seq took that grant as the answer, so a lane whose grant was
blocked calibrated anyway, and lanes with payload in flight lost 3 to 5 words when their FIFO was reset. seq now
raises a request only after it has seen the grant low, and a calibrate command written meanwhile waits in a flag.

7.2 Codes read on the edge of done
----------------------------------

The bench read the codes in the same time step as cal_done rose, before the code register had taken its result,
and saw code 0 on three lanes that kept code 1. Codes and status are now read half a wclk after the last lane
reports.

7.3 Payload passed at any code
------------------------------

The harness first looped bits back whatever the code, so with the planted search slip every lane ended at code 31
and PRBS7 still ran without an error. The harness now reads one bit in four wrong while the ring half-period at the
lane's code lies outside 0.6 T to 0.9 T, which stands in for the decoder's window.

7.4 Icarus 13 and SystemVerilog
-------------------------------

Icarus 13 rejects ``inside`` and a conditional expression between two values of an enum without a cast. The RTL
uses comparisons and ``if`` statements in their place, and Yosys's read_slang takes the same sources.

7.5 Target written during reset
-------------------------------

The calibration entry point wrote the target register one wclk after reset release, while the register block's
reset synchroniser still held it in reset, so a target of 160 was dropped and the lanes trained to 169. The write
now waits four wclk, and the entry point reads the register back and fails if it differs.

7.6 One code measured twice
---------------------------

seq kept the count of a dropped trial only from the search's last window, so at ss a lane whose code 6 counts
within one of the target measured code 6 twice. The search window read at most 169 and dropped it, and the sixth
window read it above the target, so codes 5 and 6 no longer bracketed the target of 169 and the lane reported
cal_fail (note 8.4, model bench at ss). The last trial dropped in a binary search is always c + 1, so seq now keeps the count of every
dropped trial, and the sixth window runs only where no trial was kept (c = 0) or none was dropped (c = 31).
A calibration then takes five windows, 1354 wclk, in the usual case.

7.7 des4 never left reset
-------------------------

des4's reset clears its /2 and /4 dividers, so its ck250, the logic's rx_clk_i, stops while rst is high. The lane
released des4 through a synchroniser on rx_clk_i, which then never saw the edge that would release it, and no lane
reached ready. The harness had clocked rxclk from txclk through reset, so no case showed it. des4 is now released
on wclk from seq's rx reset flop, and des16's write side two rxclk edges after des4 restarts rxclk. The harness
stops rxclk while des4 is held, and bench des4_release releases des4's netlist from a kit flop on wclk at eight
phases of rclk.

8. Model
========

8.1 Pulses lost at long codes
-----------------------------

At code 31 on the first-cut line (tt) a 500 ps pulse entering about 1.1 ns of line came out of md as nothing, so
the line deck's data window held six md edges against eight m edges and the model bench stopped. A window that
loses an edge now leaves that code's four data delays undefined, while its ring half-period is still measured.
The model refuses a lane whose trained code has no data delays, and the mismatch sizes leave such a code out.

8.2 Ring half-period from the divider
-------------------------------------

The ring half-period was first read from one ringdiv period (64 half-periods) at each of the 32 codes. That deck
took 181 CPU seconds at tt, most of the bench's budget, because the decoder alone costs about 0.25 CPU seconds a
simulated nanosecond. The ring deck now averages md's half-periods in ring mode over one whole period, after two
half-periods of settling at each code, which bring the period within 0.1 ps of its steady value (tt, commit
3316d45). ringdiv divides exactly these edges, so the figure is the same, but this deck does not check the divider
itself (decoder_tb does).

8.3 Margins and their budget
----------------------------

The model meets 60 ps on both sides at every corner, the late side at ss by 0.6 ps (bench model in the CI run of
commit 1654529, 20000 bits a lane, with the decoder's mux and output trim of notes 4.16 and 4.17 and the line decks
at the 20 ps step of note 6.2). The table splits the worst lane's noise-free margin into the items of the timing
budget, in ps. The centre is the trained tau's distance from 750 ps, which the lane's own ring offset sets against
the 7.4 ps offset that the target's reset value of 169 assumes. The residual is half the lane's largest ring step
next to its code plus two counts (4.5 ps a count), or the realised residual where that is larger. Distortion and
interval belong to the one edge that sets the margin.

=================  =====  =====  =====  =====  =====  =====
item               tt     tt     ss     ss     ff     ff
                   early  late   early  late   early  late
=================  =====  =====  =====  =====  =====  =====
window at 750 ps   250    250    250    250    250    250
centre             1.5    -1.5   5.3    -9.8   -0.4   0.5
residual           -21.1  -21.1  -23.8  -24.5  -17.4  -17.8
drift              -19.3  -19.3  -27.6  -27.6  -14.7  -14.7
distortion         -16.0  -24.5  -28.3  -25.6  -24.9  -26.5
interval           -15.8  -16.9  -10.9  -22.5  -9.0   -14.3
noise-free margin  179.3  166.7  164.8  140.1  183.6  177.2
random jitter      -79.5  -79.5  -79.5  -79.5  -79.5  -79.5
margin             99.8   87.2   85.2   60.6   104.1  97.7
=================  =====  =====  =====  =====  =====  =====

At ss the two items over budget are drift and distortion. 30 mV of supply moves tau at code 8 by about 28 ps,
against 10 ps for all drift, and an edge after a 500 ps pulse still comes early because the units finish charging
through the transmission gates' pfets (note 4.18). The ring trim of note 4.17 leaves the ring offset at ss near
zero on lane 0, so the lanes train about 10 ps long there and the centre costs the late side 9.8 ps. The residual
(24.5 ps) is close to its 22 ps budget, and the interval at the decoder input is well inside 45 ps. The flop
aperture is not in these margins (section 10).

Before the trim, with the line decks at 50 ps, the same bench gave 54.2 ps early and 60.4 ps late at ss (commit
212b8c9), and at 20 ps 76.8 and 55.0 ps (commit 5034ab1). The first-cut line and rxbuf (commit a047f15) gave 57.2
and 85.7 ps at tt, 52.2 and 22.4 ps at ss and 78.7 and 99.6 ps at ff. Its early side at ss lost 94 ps to the
interval from a mid-bit edge to the boundary edge after it, and its late side 53 ps to distortion and 32 ps to a
46 ps step.

8.4 A lane trained exactly to the target
----------------------------------------

At ss lane 1 ended in cal_fail on the reworked line. Its ring half-period at code 6 is within about 1 ps of the
757 ps that the target's 169 counts stand for, so code 6 counts 169 or 170 by the window's phase. The sixth window
measured code 6 a second time and read it above the target, so codes 5 and 6 did not bracket the target and the
bench printed no calibration time. seq now keeps the count of every dropped trial (note 7.6). With the first-cut
line three lanes at ff ended in cal_fail because their code 31 fell short of 757 ps, which is a true failure of
the range.

8.5 Model bench time on the reworked line
-----------------------------------------

The model bench took about 3.5 CPU minutes a corner on the first-cut line and about 11 on the reworked one
(34 CPU minutes for ``make model-long`` at three corners, against 10.5), against an aim of 5. The decoder-alone
decks carry most of it, because every code window and ring window now simulates six stages and the thermometer
decoder. KLU, one whole ring period at each code in place of two, and a data window 0.3 ns shorter brought it to
287, 261 and 185 CPU seconds at tt, ss and ff (commit 5034ab1, each run beside other runs on 8 cores), with the
line decks at the finer 20 ps step of note 6.2.

8.6 A swapped code line stopped the bench
-----------------------------------------

With code bits 0 and 4 swapped (the planted slip), odd codes below 16 turn on sixteen more units and lose their
500 ps pulse at ss, and the ring windows were planned from delays interpolated between their fast neighbours. One
such window held six md edges against the seven needed, and the bench stopped without margins, so the slip was not
seen as a failing row at ss. A code that lost its pulse is now planned for the slowest delay that any code kept,
and the patched decoder gives -294 ps early and -328 ps late at ss (commit 5034ab1).

On the trimmed decoder (CI run of commit 3981cc2) the patched line stopped the bench at ss a second time, because
the codes on both sides of the centre lost their pulses in every mismatch sample, so no data delay was left to size
the mismatch step. The gain and step are now sized from the ring half-period, which every code has, wherever no
data delay is left, and the patched decoder gives -150 ps early and -170 ps late at ss (commit 1654529 with the
slip applied).

9. Layout
=========

The decoder is drawn by ``layout/decoder.py`` (gdstk) and judged alone in ``signoff/decoder.toml``: DRC in KLayout
and Magic, LVS, and bench delayline on Magic's extraction (capacitance only). Figures below name the runs that
made them; the attempts on the drawn line are recorded in ``doc/attempts/drawn_line-1.rst`` to ``-3.rst``.

9.1 The detector's taps loaded the line
---------------------------------------

The settle detector took l0 and the six stage nodes straight into a NAND3, a NOR3 and a NAND2. Drawn, those gates
sit in the logic rows and their inputs ran up to 140 um along the line: the first extraction put 58 to 105 fF of
wire on the stage nodes, against 1 fF estimated, and code 0 read 876 ps at tt -40 C against 464 ps on the
schematic. l0 and s1 to s5 now drive 0.42/0.42 um sense inverters drawn beside their stages, as small as the gate
inputs they replace, and the combining gates take the inverted levels: a NOR3 for l0, s2 and s4, a NAND3 for s1,
s3 and s5, and a NOR2 of the latter with the s6 and md NAND, which stays beside the output buffer. The stage
nodes fell to 10 to 13 fF.

9.2 The first cut's line does not fit its drawn loads
-----------------------------------------------------

Even compact, each stage node carries 10.3 to 12.8 fF of drawn wire (commit 9e3bf9a's layout): about 0.75 fF for
each unit's switch and its wires, about 4 fF for the stage's own drains, the next stage's gates and the
neighbouring nodes, and about 1 fF of bus (attempt 2 gives the split). The first cut was sized
against 1 fF, and its node held about 13 fF of devices, so the drawn line is nearly twice as slow at code 0: 803 to
830 ps at tt and beyond the bench's windows at ss. Resizing the switches, current, units and mux for the drawn
loads (attempt 3, not landed) brought tt to 615 ps but left ss at 805 ps and made the latch and m too slow when
drawn. The lane therefore keeps simulating the schematic with the first cut's estimated wire loads
(``analog/decoder.wires``, put inside the decoder by ``make netlists``), and the drawn decoder replaces it once its
rows hold after extraction.

9.3 Mirror fingers of different widths
--------------------------------------

The first drawing folded XMD into 2 um fingers and the stages' XP1 into 10 um fingers. The kit's models bin by
width, so the mirror's ratio moved, and the extracted stages ran about 10 % slow with the wire removed from their
nodes. Each mirror now uses one finger width: 16 um pfets (XMD one finger, XP1 five) and 4 um nfets (XMR and XMC
one, XN1 five).

9.4 Two instances named Xdr
---------------------------

The ready NAND and the divider's reset inverter were both named Xdr in the schematic. ngspice took both, but the
name no longer told them apart in LVS reports; the divider's is now Xdvr.

9.5 Tall pfets and the latch-up rule
------------------------------------

Magic's latch-up rule wants every p diffusion within 15 um of an ntap contact. The current sources' 16 um pfet
fingers reach 17.9 um above the row's ntap, so p strips taller than 13 um carry a second ntap row above their gates.

9.6 The bank's plate and the channel above it
---------------------------------------------

A MIM must lie 1.34 um from unrelated metal3 (Magic) and its plate 1.2 um (KLayout). The first channel above the
line's row started 1.3 um over the capacitors, so its met3 columns violated both; the row's pin line now clears the
plate by 1.5 um.

10. Edge flop aperture
======================

Bench aperture (``bench/aperture.sp``) drives m alone and lets the decoder's own line make md. It places the m
edge that samples an md edge at a distance x after the m edge that launched it, with x taken from m at the flops'
clock pins to md at their D pins (50 % to 50 %), and bisects x in eight passes from 250 ps on either side, to a
bracket of 1.95 ps. m comes through a copy of rxbuf's two restoring stages from a 50 ohm source, with edges of 30 to
35 ps (20 to 80 %). The code is the one nearest 1000 ps (code 31 at ff), the late side's end, so that md reaches
the sampling edge with m's pulses near a symbol long, as data brings it there.

A trial on the side where the flop must act passes if the latch node qs crosses mid-rail within 1.1 times its
settled clock-to-qs, taken with md 250 ps from the edge. A trial on the other side passes if qs stays within 10 %
of the supply of its rail. This is the 10 % push-out criterion of flop characterisation. qs is judged rather than
q, because it drives both q's buffer and rclk's XOR. Setup (md before the edge) is taken from the next mid-bit
side of the window, and hold (md after the edge) from the bit-boundary side. The hold of the set flop on a falling
md and of the clear flop on a rising md is not swept, because it needs two like edges of m less than tau apart,
which no data pattern has.

The table gives the figures of ``signoff sim`` at each corner on commit f4c21d8 (schematic with the estimated
wire loads of ``analog/decoder.wires``), in ps. A negative setup means md may come after the edge and still be
taken.

==================================  =====  =====  =====
figure                              tt     ss     ff
==================================  =====  =====  =====
setup, set flop, md rising          14.4   14.9   21.9
hold, set flop, md rising           17.7   15.9   13.0
setup, set flop, md falling         -47.2  -64.3  42.4
setup, clear flop, md falling       69.6   71.8   61.8
hold, clear flop, md falling        44.2   50.8   36.7
setup, clear flop, md rising        -47.6  71.1   -31.5
settled clock-to-qs, set flop       99.4   125.3  83.0
settled clock-to-qs, clear flop     97.3   138.1  77.9
dq, m to q                          194.0  261.4  160.2
code                                27     16     31
==================================  =====  =====  =====

The worst setup is 69.6, 71.8 and 61.8 ps and the worst hold 44.2, 50.8 and 36.7 ps, against the 15 ps a side
that the decoder's timing budget allows. Subtracted per side, they would take the model's margins at ss (83.8 ps
early and 61.2 ps late, bench model in the CI run of commit 9e3bf9a) to 33.0 and -10.6 ps. Each corner's run took
69 to 71 CPU seconds.

10.1 The clear flop's output stack
----------------------------------

The clear flop's clock-to-qs grows slowly as md's falling edge nears the clock edge: 10 % is reached with md 70 ps
ahead at tt, while the decision itself flips only with md 44 ps behind. While md is high, the node between the
NOR4's clk and md pfets is left near 0.4 V, and once md falls it recharges through the md, b and reset pfets for
about 200 ps. A probe of that node at tt on the same schematic read 1.65 V 50 ps before the edge with md 117 ps
ahead, against 1.80 V with md 387 ps ahead, and clock-to-qs was 100.8 against 97.3 ps. By the schematic, the hold
on the same edge is the time node b takes to charge through two series pfets after m falls, because the NOR4 also
takes md. The NOR4 and NAND4 are those of note 4.5, and a change to them is open.

10.2 Late wrong decisions
-------------------------

At ss the clear flop, with md rising up to 69 ps before m falls, still clears the latch 600 to 690 ps after the
edge. At ff the set flop, with md falling up to 41 ps before m rises, sets it 560 to 630 ps after the edge. Each
comes when md moves again while m still holds. By the schematic the output gate can switch then only if the
flop's node b did not switch at the clock edge, so its node a had not yet followed md. These are wrong decisions,
not slow ones, so the late side at ss loses about 71 ps under any criterion.


10.3 The stand-in's lossless lines
----------------------------------

The aperture bench's known-answer test runs on an ideal stand-in decoder whose delays were ngspice's T lines. In a
clean clone under CI's environment ngspice 45 aborted in 1 or 2 of the test's 5 runs ('free(): invalid next
size'), and valgrind showed one invalid read 8 bytes past a 120-byte block at the first transient, in the T
element's history table. The stand-in now models the same matched lossless lines as LTRA, which gave no invalid
read under valgrind and passed 7 runs of the test out of 7 in that environment.

11. Logic through the flow
==========================

Figures in this section are from OpenROAD-flow-scripts on sky130hd on this machine, 8 cores shared with other
work, and from OpenSTA at ss_n40C_1v60 (slow) and ff_100C_1v95 (fast) with the 5 % derate, unless a note says
otherwise.

11.1 The flat flow does not fit CI's budget
-------------------------------------------

The whole top through the flow as one netlist was 32,066 cells after synthesis. Global placement took 9.2 CPU
minutes, pin access 15.5 CPU minutes in global routing and 16.8 again in detailed routing, and the detailed
router's first iteration had not finished 80 % of the die after 10 minutes, against a budget of about 10 minutes
and 40 CPU minutes for the whole flow. The sixteen lanes are the same netlist, so the flow now hardens one lane
(``BLOCKS = lane``, ``flow/lane/config.mk``) and the top places it sixteen times around the register band
(``flow/macros.tcl``), timing it through the lane's Liberty model at each corner. Bench flow times the lane's own
layout with its SDC and the top with the models, and takes the worst of the four.

11.2 The placer's threads wait on one another
---------------------------------------------

The lane's global placement took 49 s and 151 CPU seconds on 8 threads, and 0.7 s on one; the flat top's took
2.6 minutes on 8. Both placement steps now run on one thread (``flow/threads.tcl``).

11.3 Pin access twice
---------------------

Global routing computes pin access and the detailed router computed it again, 3.4 CPU minutes each for the lane.
The detailed router now reuses global routing's (``-no_pin_access``); the lane still routes to 0 violations.

11.4 seq's window decision at the slow corner
---------------------------------------------

At the end of a window seq converted both synchronised Gray counts to binary, subtracted the starts, added the two
counts, compared the sum with the target and chose the next code, state and ring closure in the same wclk. Mapped
with Yosys's abc pass, the adders were ripple chains and the conversion a chain of nine XORs, and the path took
23 ns at the slow corner against 16. Synthesis of the lane now keeps Kogge-Stone adders (``SYNTH_ARGS = -noabc``),
and seq registers the converted counts and the window count, so the decision starts at a comparison of two
registers. Start and end are then both sampled two wclk later, and the start is taken one wclk before the end of
Settle, so each window still spans 256 wclk. A search's start is decided from its two sources (Request on a
first grant, Drain after the training run) instead of from the next state, and the recal period is compared as
period + 1 < period_i (with period_i = 0 apart) instead of against period_i - 1, so no decrement sits on the
register input. The logic bench gives the same figures as before (1354 wclk, 530,096 PRBS7 bits, 16 lanes
reporting cal_fail).

11.5 des16 at 250 MHz at the slow corner
----------------------------------------

des16's write side has one rxclk, 4 ns, from its falling edge: at the slow corner a flop's clock-to-q and setup
take 1.4 ns of it. The alignment search compared the four bit-slip windows with the training word and chose the
state, phase and offset in one cycle (0.9 ns short), and the FIFO's write enable combined the boundary, the slot,
the full flag and a 4:1 window mux before 64 flops (0.4 ns short). Each window's part below the newest nibble is
now compared a cycle early and registered, and the write strobe and each slot's strobe are registered a cycle ahead
(Aligned is never left, and phase 2 is followed by 3), each the same function of the registers as before. Taking
the word a cycle ahead as well, or holding the slot with the full flag last, still left 0.2 to 0.8 ns: Yosys's abc
rebuilt the enable either way, and the full flag still reached 64 mux selects through its buffers. A slot now takes
its word from two registers a cycle after the write (the write decides and the pointer moves at the boundary), one
rxclk before the word could be read, since the pointer then has two wclk of synchroniser to pass.

11.6 The pointer's bound caught the reset
-----------------------------------------

The first SDC bounded every wclk-to-rxclk path to one rxclk period, for des16's Gray read pointer. The same
clock pair carries seq's rx reset into the asynchronous clear of the rx reset synchroniser, which ran 10.8 ns
through the flat top's reset tree. A Gray pointer that changes at most once a wclk needs only one wclk, so that is
now the bound for both.

11.7 One txclk reset synchroniser for sixteen lanes
---------------------------------------------------

The top's txclk reset synchroniser sat behind seven of the tree builder's delay buffers, which matched it to the
lanes' own trees, and its output then crossed 2 mm to the sixteen lanes: recovery missed by 1.15 ns at the slow
corner. Each lane now releases its ser16 through its own synchroniser on the raw reset; every lane still leaves
reset on the same txclk edge.

11.8 The TX hand-off's reference
--------------------------------

Counted from the clock at the tx_clk_i port, ser4's setup needs ser16's bits within 1.9 ns of the edge, but at the
slow corner the top's tree across the sixteen lanes and the lane's own reach ser16's flops 2.4 ns after it, before
the flop's 0.8 ns. The architecture puts the capture 2 ns after ser16's launch, and ser4_tb clocks its kit flops
and ser4 from one node, so each lane's budget now counts from the clock at its own ser16 flop (in the top's own
flow, where the lane is its model, from the lane's tx_clk_i pin), as signoff's port budgets follow the tree. The
RX hand-off keeps the port: des4 itself drives rx_clk_i. A second output buffer at the top then cost 0.3 ns of the
1.9, so the top buffers its inputs only.

11.9 The register port's combinational read
-------------------------------------------

reg_read_data_o follows reg_address_i through the register block's read mux without a clock, and the mux's inputs
come from all sixteen lanes along the 2 mm band. With the ports placed by the flow, address and data each crossed
about 1 mm of the die, and the read took 12.1 ns against the 11 ns that budgets of 2.5 ns outside left: 0.5 ns short
at the slow corner. The register port, the clocks and the reset now enter through a 60 um gap in the middle of each
row of lanes (``flow/io.tcl``), beside the register block, and the budgets outside are 2 ns, a flop's clock-to-q
or setup and a short wire on each side, which leaves 12 ns.

11.10 Antenna faults at the top
-------------------------------

After global routing the flow's repair and a second pass with a 30 % margin inserted diodes, and the lane routed
with no antenna fault, but the top's long nets still broke the rule on 25 to 42 nets after detailed routing
(``drt_antennas.log``). The global router's repair first hops a long wire to a higher layer, and the detailed
router did not keep those jumpers: many of the failing nets had no diode at all and ran 500 to 4,400 times their
gate area in met3 side wall. The repair after detailed routing was off, because with the router's pin access taken
from global routing it aborted on the new diodes (an assertion in the guide processor), and with a fresh pin access
on the flat top it took the flow to 19 minutes.

The flow's own repair after global routing is now skipped, and ``flow/antennas.tcl`` inserts diodes alone with a
30 % margin. In the top the detailed router computes its own pin access again (13 to 17 s with the lanes
hardened), and the flow's repair after detailed routing runs for what is left, up to three passes. The lane, which
routes clean once its diodes are in, keeps global routing's pin access and skips that repair, because its pin
access takes 55 s and 3.5 CPU minutes each time. In bench flow at commit a976622 (``signoff sim``, 8 threads, other
work on the machine) the top took 1,619 diodes after global routing and 12 and then 2 after detailed routing, the
lane 3, and both end with no antenna fault and no routing violation; setup slack is 0.083 ns and hold slack
0.113 ns. Bench flow prints the count as antenna_nets, and the project row flow_antennas holds it at 0.

11.11 signoff's thread limit
----------------------------

signoff sets OMP_NUM_THREADS to 1 for its benches, and ``nproc`` reports that limit, so the flow under bench flow
first ran on one thread and had not left global routing of the top after 15 minutes. ``flow/run.sh`` now counts
the cores that the process may use with OMP_NUM_THREADS unset, and leaves it unset for the flow.

11.12 The flow on CI's critical path
------------------------------------

In CI's runs signoff starts the benches in the order of their first rows, and the locked rows put the flow after the
delay line's 30 mismatch runs, the model and the logic. In the CI run of commit 03a4977 the flow started 11.7
minutes into the benches and ran 13.75 minutes beside them, alone for the last 7, and the whole run took 38.1
minutes and 216 CPU minutes against 30 and 200. Most of the flow's time was detailed routing of the top, whose
first pass left 2,200 violations beside the port gap, where the register block's cells packed tight. The top's
cells are now padded by two sites in global placement and one in detailed placement, which halves that pass, and
the lane's detailed route reuses global routing's pin access. The flow took 488 s and 24.2 CPU minutes in bench
flow at commit a976622, against 637 s and 33.6 CPU minutes unpadded (``make flow`` on the tree of commit f76b7a6,
eight threads). On four threads, in bench flow at commit f76b7a6, it took 731 s and 32.1 CPU minutes, so the flow
keeps eight. In the CI run of commit 2ada459 the flow started 10.8 minutes into the benches and took 616 s, and the
whole run took 27.6 minutes and 160 CPU minutes.

11.13 Three flows in one folder
-------------------------------

The row flow_antennas first named no corner, so signoff ran bench flow once at each of the three corners, side by
side in one build folder. Each run.sh emptied the folder for its own run and the first flow failed on the files
that the second removed (CI run of commit 57d7836, stopped). The row now keeps to the typical corner, as the
specification's flow rows do, and ``tests/test_config.py`` fails when a row on a bench that sets its own conditions
names more than one corner.

12. The decoder drawn by hand
=============================

``layout/decoder.py`` now draws the decoder by hand. Each band is a row of strips on its own rails with every
terminal raised to a pin line, and the nets above it run on met1 lines along x with met2 risers, on lines that the
script's tables give net by net. From the bottom the bands are the bias resistors, the bias devices and each
stage's two current sources, the line itself (mode control, q buffer, recovered-clock gates, latch and edge flops,
mux, the six stage columns, output buffers and settle detector), and above the line the row and column decoders,
the bank and the divider. The bank is one cell, a unit with its own enable gate, transmission gate and MIM, placed
two to a row on either side of its stage node's met2 vertical, four rows high, with dummy units at both ends of
every row and in the empty slots of the top row. The unit's plate (met3) is the switched node and its top plate
sits on a met4 VSS strap. Figures in this section come from bench delayline of ``signoff/decoder.toml`` on Magic's
extraction (capacitance only) of the commit named, without mismatch unless a table says otherwise, or from a
probe deck that times every line node for one rising and one falling edge of m on the same extracted netlist.

12.1 Wire on the line's nodes over its budget
---------------------------------------------

The table gives the extracted wiring capacitance of the budgeted nets at commit 7ea469d, read with
``python3 -m hayline.netcap`` from ``signoff extract``'s netlist, against the budgets of the architecture.

========  =====  ==========  ============
net       units  budget, fF  drawn, fF
========  =====  ==========  ============
s1        0      4           9.9
s2        7      11          26.0
s3 to s5  6      10          22.8 to 25.1
s6        6      10          25.9
m                20          26.4
md               40          53.4
qs               8           14.4
qsb              8           18.1
========  =====  ==========  ============

Every budget is missed. A loaded stage node runs a column pitch (27.7 um) along the line's band to the next
stage's switches and 31 to 42 um up its column of units, and about 8 fF of that is to ground. Each unit adds its
transmission gate's drains, its own line to the node's vertical and 0.45 fF of coupling to its plate's wire. md
runs 250 um from the output buffer back to the mux and the flops, and other signal nets take two fifths of it.
Moving the line's nodes, m and md onto met3 over the met1 lines made them worse (md 55 against 48 fF), because
the wider met3 line gains more to ground than it loses to its neighbours, and it was not kept. The fix is a
narrower unit whose gate and switch stack under its MIM, so that a column holds one unit a row and the stage's
switches sit under it, and a second output buffer beside the mux so that md drives the mux and flops over a short
wire.

12.2 The switches, not the sources, set the ramp
------------------------------------------------

The line was resized on its own extraction in steps. The table gives code 0 and code 31 at the lane's three
corners, each at -40 and 105 C, in ps, without mismatch.

=======  =================================================  =============  =============  =============
run      change                                             tt             ss             ff
=======  =================================================  =============  =============  =============
first    2.4 um MIM, 3/6 um switches, 28 um resistor        833/863,       leaves the     658/706,
         (not committed)                                    1826/1883      windows        1400/1506
d825814  18 um resistor, mux 1.5 times                      738/783,       leaves the     591/642,
         (an earlier order of the line's lines)             1631/1725      windows        1249/1371
424bb01  4.5/9 um switches, 14 um resistor, stronger mux    650/682,       845/860,       517/561,
         and output buffers                                 1216/1273      1595/1589      944/1023
e596af1  units on stages 2 to 6, line drivers 10 times      647/676,       838/851,       515/556,
                                                            1239/1300      1619/1600      957/1041
=======  =================================================  =============  =============  =============

Each cell gives code 0 at -40 and 105 C, then code 31 at -40 and 105 C. A probe at tt -40 C on the extraction of
commit d825814 timed the stages at 72 to 94 ps each, the mux 99 to 113 ps and the output buffers 123 to 146 ps.
Halving the stages' switches made code 0 a third slower (736 to 977 ps), and 1.5 times the current with a 1.5
times wider mux took only a tenth off it (833 to 738 ps), so the switches, not the sources, carry the current for
most of each ramp. Halving the wire on l0 and the stage nodes in the same deck took 134 ps off code 0. Code 0 stays
at 838 to 851 ps at ss (commit e596af1) against the 660 ps target, which cannot be met while each loaded node carries 23 to 26 fF
of wire (note 12.1).

12.3 Short steps from late unit enables
---------------------------------------

At commit 00a2feb the steps to codes 1, 6 and 26 read -4 to 7 ps at tt -40 C against 11 to 33 ps for the
others, and the smallest step was negative at tt and ss. The row and column lines (k1 to k3, r1 to r7)
cross the whole array and carry 68 to 168 fF of drawn wire each, and their drivers were minimum inverters, so a
unit switched on with its code was not yet on when the bench's first edge of m came 0.4 ns later. The same probe
with the code held from the start gave a step of 14 ps at code 1. The drivers are now ten times the minimum, and
every step is positive (3.9 to 12.3 ps the smallest, commit e596af1). Moving the units off the first stage
(commit 00a2feb), tried first for the same symptom, took stage 1's wire from 21 to 10 fF and is kept, and the
first stage after the mux does follow its input more than its load (note 12.10).

12.4 Uneven steps
-----------------

At commit e596af1 the largest step is 1.46 to 1.70 times the average at ss (42.9 ps against 25.2 ps at -40 C),
against the 1.3 that the architecture asks. The longest steps belong to stage 4's units (codes 3, 13, 18, 23 at
34 to 43 ps at ss -40 C). s4 also drives the tap inverter for the recovered clock and carries 25 fF of wire, so
its units slow both s4 and stage 5's input. The tap inverter was already cut to 0.42/1.12 um (commit 00a2feb).
An equal load on every loaded node, or the tap taken after the line, is the fix, and is not made yet.

12.5 Units that lag their node
------------------------------

With a 0.84 um pfet in each unit's gate, a probe at ss -40 C and code 31 found unit 2's plate 222 mV below its
node 500 ps after the node rose (commit e596af1's layout with the ring change of note 12.7), the lag of note 4.18.
A 1.68 um pfet takes it to 87 mV, at the cost of a larger off load on every node.

12.6 Replica amplifier at ss -40 C with a short resistor
---------------------------------------------------------

With the resistor at 14 um the replica carries about 148 uA at tt, and at ss -40 C the amplifier's tail is left
with 60 mV across it, so x settles 16 mV above vref (operating point, extracted decoder of commit e596af1). An
11 um resistor took another 16 ps off code 0 at tt but left x 20 mV high, and was not kept. The amplifier's pair
needs a lower common mode before the current can rise further.

12.7 Ring offset after the resize
---------------------------------

With the ring branch an eighth stronger than the data branch, decoder_tb read the ring half-period 10.3 ps over
tau at tt (schematic with the estimated wire loads, commit 1b6c92c), beyond the 10 ps row. A quarter stronger
gave 7.9 ps at tt (code 27), 1.8 ps at ss and 5.0 ps at ff before the 1.68 um pfet of note 12.5, and with it
3.3 ps at tt (code 22), -3.5 ps at ss (code 12) and 2.2 ps at ff (code 31), with no error on 64 bits and the
ring closed on live data within 0.4 ps at each corner (decoder_tb, schematic, commit 7ea469d). Bench delayline's
offset follows the figure at tt.

12.8 The unit's pin line
------------------------

With every strip in the unit at most 0.84 um wide, the unit band's pin line fell by 0.42 um and LVS found VDD
joined to the column lines and 54 pfet bodies off VDD. The script's own check of wires against each other found
no clash, and the cause was not found. The unit's pin line is held at the height of its tallest strip, 1.68 um.

12.9 The ratio against its prediction
-------------------------------------

Signed off at commit 7ea469d (``signoff run signoff/decoder.toml``, bench delayline on the extraction, five
mismatch samples at each corner and temperature), the line holds delay_step with 47.5 ps at worst (ss 105 C), and
its range falls short of the architecture's targets. The table gives the extremes over the five samples, in ps.

=======  ============  ============  =============  ==============  ===============
corner   temperature   tau(0)        tau(31)        largest step    ratio
=======  ============  ============  =============  ==============  ===============
tt       -40 C         669.7-677.9   1332.4-1354.0  29.5-32.4       1.984-1.997
tt       105 C         701.6-709.1   1425.3-1447.0  27.9-30.2       2.031-2.041
ss       -40 C         869.3-884.3   1752.9-1774.8  43.3-46.0       2.004-2.016
ss       105 C         883.7-895.4   1763.4-1780.0  41.0-47.5       1.982-2.011
ff       -40 C         529.8-534.9   1026.0-1043.2  21.2-26.2       1.937-1.952
ff       105 C         577.2-585.4   1137.9-1152.8  24.3-26.3       1.969-1.977
=======  ============  ============  =============  ==============  ===============

tau(31) holds the 840 ps target at ff with 186 ps to spare, but tau(0) at ss is 895 ps against 660, and the
largest step runs to 1.66 times the average at ss against 1.3 (note 12.4). The corner spread k is 895.4 / 529.8 =
1.69, so the ratio at ff must reach 840 k / 660 = 2.15.

The terms of the architecture's ratio were taken from the same extraction at ff -40 C. F is the part of tau(0)
outside the loaded stages (mux, stage 1 and the output buffers), timed node by node with the probe deck at code
0. Cf and Cu are the small-signal capacitance of s3 held at mid-rail at 100 MHz, at code 0 and at code 31, less
each other. The table gives them, with the ratio they predict.

===============================================  ===========
term (ff, -40 C, commit 7ea469d, extracted)      value
===============================================  ===========
tau(0), probe deck                               527.3 ps
F, mux, stage 1 and output buffers               222.2 ps
Cf, s3 (s5 alike)                                82.8 fF
Cu, six units on s3                              131.2 fF
Cu a unit                                        21.9 fF
Cu / Cf, 6.2 units a loaded node                 1.64
ratio predicted by the architecture's formula     1.95
ratio measured, bench delayline, five samples    1.937-1.952
===============================================  ===========

The prediction holds within 1 %. Reaching 2.15 at this F needs Cu / Cf of 1.99, so Cf must fall by a fifth with
the units as they are, or the units grow by a fifth, which the step row (47.5 against 50 ps) does not allow
until the steps are even. Of Cf, 23 fF is wire (note 12.1), so the wire budgets are the first fix for the range
as well.

The same runs printed the bench's distortion figure on the extraction, 24.7 to 64.1 ps at the code nearest 750
ps (the offset was then 7.9 ps), against the 10 ps that row line_distortion asks of the schematic. No drift run
was made on the extraction.

12.10 Four stages
-----------------

Each loaded stage adds about 83 fF of fixed load at mid-rail (note 12.9), so a trial dropped stages 5 and 6,
kept the output buffers on s4, dealt the units round all four stages and took the detector's inputs from l0
to s4. On its extraction (not committed) the probe deck gave code 0 at 451 ps and code 31 at 971 ps at ff
-40 C, a ratio of 2.15, and bench delayline at ss -40 C without mismatch gave code 0 at 751 ps (six stages: 869
to 884 ps with mismatch), with a largest step of 40.8 ps. The first stage's units, now behind the mux again, stepped
only 13 to 21 ps against 25 to 41 ps for the others, code 31 stepped -8.9 ps, and the distortion figure read
38.5 ps, so the trial was not kept. The first stage after the mux follows l0's slow edge (83 to 91 ps from m at
ff) more than its own load, which is why the six-stage line leaves its first stage unloaded. A faster l0, from a
mux with less drain on l0 or a buffer behind it with one output inverter fewer, would let four loaded stages
keep even steps.

13. The decoder's second floorplan
==================================

``layout/decoder.py`` now gives each loaded stage a column of its own, 11 um wide (12 um for stage 4, which also
holds the tap inverter), with the stage's switches and sense inverter in the line's band and one unit a row above
them. The unit is a narrow cell (7.3 x 4.2 um) drawn like a standard cell: its n devices sit over the row's VSS
rail and its p devices under the VDD rail, each gate is one poly column through both, and its MIM lies over the
devices. The cell's right edge faces the stage node, a met3 vertical that runs up the column from the node's line
in the band. The row and column lines run along each array row on met2, fed by met3 verticals at the array's
left from the row and column decoders above it. Unit i sits in row (i - 1) / 5 of stage ((i - 1) mod 5) + 2, so
each row holds five consecutive units and needs at most six lines. Stage 1 carries no units and takes a column of
the same width. Figures in this section come from ``signoff run signoff/decoder.toml`` or from runs
of bench delayline on Magic's extraction (capacitance only) of the commit named, without mismatch.

13.1 Wire left on the stage nodes
---------------------------------

The new floorplan took the loaded stage nodes from 22.8 to 26.0 fF of wire to 19.5 to 21.9 fF at the same sizes
(commit c3aca03, ``python3 -m hayline.netcap``), against budgets of 10 and 11 fF. The node's own length is now
short (11 um along the band and 25 to 29 um up its column), and most of what is left is coupling that the
length does not set. The table gives the largest terms on s3.

===========================================================  ========
term (s3, commit c3aca03, extracted)                         fF
===========================================================  ========
to VSS, mostly the line band's rails and tracks              5.1
to VDD                                                       3.2
the stage's own switch sources (xs3_p, xs3_n)                2.1
neighbouring stage nodes s2 and s4 in the band               1.9
the row and column lines the node's met3 crosses (36)        1.9
the units' plates and enables, 0.55 fF a unit                3.3
the sense inverter's output s3b                              1.2
===========================================================  ========

The band's part (switch pins, sense inverter, the node's line among the other tracks) is about 10 fF and was
not changed by this floorplan. Meeting the budget needs the band itself redrawn per column, so that a stage node
meets no other net's track, and the switches' source and drain pins kept apart.

md's second output inverter still sits at the line's far end, beside the detector's NAND and the divider's NOR
that also take md, so md runs back over the six columns to the mux and the flops. The narrow columns shortened
that run, and md carries 43.3 fF against its 40 fF budget. Moving the inverter beside the mux would leave md1 on
the long run and needs the detector and divider fed from a third inverter at the far end, which was not drawn.

13.2 Tap spacing of the current sources
---------------------------------------

To fit each stage's two current sources under its column, their fingers were first drawn 32 um (p) and 16 um (n)
long. Magic's DRC then flagged LU.2 and LU.3, because the middle of a finger lay more than 15 um from a tap. The
sources are now five 25.6 um p fingers, with an n tap above and below, and three 10.7 um n fingers over the band's
p tap.

13.3 The unit's well
--------------------

With the row's n well drawn only in the array's cell and not in the unit, Magic's DRC of a trial row read the
unit's p diffusion as p tap (poly.5, diff/tap.11 and hvi.5 errors). The unit now draws its own well, and the
row's well overlaps it.

13.4 The ratio against its prediction
-------------------------------------

The terms of the architecture's ratio were taken again from the extraction of commit c3aca03 at ff -40 C, as in
note 12.9: F from a probe deck that times l0, s1, s6 and md for one rising edge of m at code 0, and Cf and Cu
from the small-signal capacitance of s3 held at mid-rail at 100 MHz at code 0 and code 31.

==================================================  ============  ============
term (ff, -40 C, extracted)                          7ea469d       c3aca03
==================================================  ============  ============
tau(0), probe deck                                   527.3 ps      488.7 ps
F, mux, stage 1 and output buffers                   222.2 ps      220.7 ps
Cf, s3                                               82.8 fF       77.3 fF
Cu a unit                                            21.9 fF       18.1 fF
Cu / Cf, 6.2 units a loaded node                     1.64          1.45
ratio predicted by the architecture's formula        1.95          1.80
ratio measured, bench delayline                      1.94-1.95     1.83
==================================================  ============  ============

The 7ea469d ratio was measured with five mismatch samples and the c3aca03 ratio without. The prediction holds
within 2 %. The narrow unit's plate and its wire are shorter, so each unit lost 3.8 fF, and that loss is a larger
share of Cu than the 5.5 fF the node lost is of Cf. The ratio therefore fell. The corner spread is k = 827.0 /
498.9 = 1.66 (tau(0) at ss 105 C over ff -40 C, signoff run of commit c3aca03), so the ratio at ff must reach
840 k / 660 = 2.11, which needs Cu / Cf of 2.0 at this F, about 25 fF a unit.

13.5 Sizing on the extraction
-----------------------------

The resize was probed on the extraction of commit c3aca03 by scaling device widths in the extracted netlist, with
the wire left as drawn (``doc/attempts/hand_line-2.rst`` and ``-3.rst``). Wider switches alone, or switches and
sources together, cut tau(0) at ss (by 31 and 103 ps) but cut the units' part of tau(31) at ff still more, and a
larger MIM lengthens the largest step at ss, where a unit's plate lags its node. No probe met tau(0) at ss and
tau(31) at ff together, and none was drawn, because the schematic's sizes also set the lane's rows, which run on
the schematic and were not rerun here. With five mismatch samples (bench delayline on the extraction of commit
c3aca03) the drawn line gave, at ss 105 C, tau(0) of 827.9 to 830.1 ps, tau(31) of 1615.8 to 1627.7 ps and a
largest step of 35.5 to 40.3 ps, and at ff -40 C tau(0) of 496.2 to 501.4 ps, tau(31) of 912.3 to 918.6 ps and a
largest step of 19.5 to 24.7 ps. The other four corner and temperature points were run without mismatch only.


14. The line resized for the lane
=================================

The line now has five stages behind the mux, the first unloaded as note 12.10 asks and four loaded ones that
carry the 31 units, eight on each of s2 to s4 and seven on s5. One inverter (Xob, 6.9/13.5 um) drives md from s5,
and the detector takes md through a small inverter in place of the NAND on s6 and md. Unit i sits in array row
(i - 1) / 4 of stage ((i - 1) mod 4) + 2, so each array row holds four consecutive units on at most five row and
column lines, and the bank is eight rows high. The loaded stages' current sources are 1.3 times the first stage's
(41.6 and 166.4 um) in columns 14.5 um wide (15.3 um for stage 3, which also holds the recovered clock's tap),
and each unit's MIM is 2.88 x 2.4 um, 1.2 times the old area. Figures in this section come from bench delayline
on Magic's extraction (capacitance only), from ``signoff sim signoff/hayline.toml delayline`` with its five
mismatch samples where a table says so, and otherwise from runs of the same bench on one extracted
netlist without mismatch. A probe is such a run on a copy of the extracted netlist with device widths scaled or
devices taken out, and the wire left as drawn.

14.1 The fixed load of the sixth stage
--------------------------------------

Each loaded stage adds about 80 fF of fixed load at mid-rail and a stage delay to F, while the units' share of
the delay does not depend on how many stages carry them. A probe on the extraction of commit c3aca03, with stage 6
and the second output inverter taken out and the units dealt round stages 2 to 5, gave tau(0) of 712.4 ps at ss
105 C and tau(31) of 885.2 ps at ff -40 C, against 827.0 and 913.1 ps as drawn. Drawn (not committed), the
five-stage line gave 722.2 and 855.8 ps, because a column of eight units carries 1.5 to 2.9 fF more wire than
one of six, and the ratio at ff came to 1.97 against the probe's 2.06.

14.2 A wider mux, drawn
-----------------------

A probe with a mux 1.5 times wider and a first stage 1.5 times stronger took 17.7 ps off tau(0) at ss 105 C for
6 ps of tau(31) at ff. Drawn, the same sizes made the line slower at both ends (tau(0) 732.1 ps at ss 105 C and
439.2 ps at ff -40 C), because the mux's folded strips spread its outputs over half as much width again, and l0
went from 30.5 to 42.5 fF of wire, m from 23.8 to 29.0 fF and md from 37.6 to 44.2 fF. The probe could not see
the wire. The mux and the first stage keep their sizes.

14.3 Stage current against the ratio
------------------------------------

With F near its floor, the loaded stages' current is left to trade, and it takes about twice as much off tau(31)
at ff as off tau(0) at ss. The table gives the probes and drawings on the five-stage line, without mismatch
unless a row says so, in ps. Each row after the third adds to the one above it.

================================================================  ===============  ===============
change from the five-stage drawing                                tau(0), ss 105   tau(31), ff -40
================================================================  ===============  ===============
none                                                              722.2            855.8
units' transmission gate pfets halved                             706.5            803.0
output inverter 1.5 times, replica transistor 0.87 times          702.9            819.5
output inverter 1.5 times, loaded sources 1.15 times              695.8            810.5
the same, drawn                                                   698.5            814.4
and the output inverter a third larger again                      699.1            809.6
and the loaded sources 1.2 times                                  693.8            801.4
drawn at 1.19 times, with mismatch (attempt record delay_max-1)   691.7-697.6      798.1-815.4
MIM 1.2 times the area, loaded sources 1.3 times                  686.1            831.6
the same, drawn, with mismatch (commit 400f22a)                   687.5-697.5      828.2-843.5
================================================================  ===============  ===============

The larger output inverter took 9.7 ps off tau(0) at ss in the first probe, and a third more took nothing.
Halving the units' pfets cut tau(31) at ff by 53 ps for 16 ps of tau(0) at ss, so the transmission gate still
limits a unit at ff and was left at 0.84/1.68 um. With the sources at 1.19 times the mismatch samples spread
tau(31) at ff -40 C over 17 ps, and two of five fell under 800 ps. A 1.2 times larger MIM adds to tau(31) at ff
and nothing to tau(0) at ss, and it buys the stronger sources that take tau(0) down. It was grown along x only,
because the plate's via2 sits 0.15 um above the MIM.

14.4 The ratio against its prediction
-------------------------------------

The terms of the architecture's ratio were taken from the extraction of the drawn line at ff -40 C, as in note
13.4: F from the probe deck that times l0, s1, s5 and md for one rising and one falling edge of m at code 0, and
Cf and Cu from the small-signal capacitance of a loaded node held at mid-rail at 100 MHz at code 0 and code 31.
That node is s3 on the old line and s4 on this one, because s3 now drives the recovered clock's tap (note 14.7).
The table gives them with the ratio they predict.

===============================================  ============  ============
term (ff, -40 C, extracted)                       c3aca03       400f22a
===============================================  ============  ============
tau(0), probe deck                                488.7 ps      408.0 ps
F, mux, stage 1 and output inverters              220.7 ps      181.5 ps
Cf, s3 and s4                                     77.3 fF       81.2 fF
Cu a unit                                         18.1 fF       19.1 fF
units a loaded node                               6.2           7.75
Cu / Cf a loaded node                             1.45          1.82
ratio predicted by the architecture's formula     1.80          2.01
ratio measured, bench delayline                   1.83          2.00-2.02
===============================================  ============  ============

The c3aca03 ratio was measured without mismatch and the 400f22a ratio with five samples. The prediction holds
within 2 %. The corner spread is k = 697.5 / 414.4 = 1.68 (tau(0) at ss 105 C over ff -40 C, worst samples), so
the ratio at ff must reach 800 k / 700 = 1.92 for the rows and 840 k / 660 = 2.14 for the architecture's
targets. Held at mid-rail, s3 reads 97.5 fF at code 0, because the tap's first inverter is then in its
high-gain region, but its stage delay at code 0 (64 and 53 ps at ff -40 C) is that of the other loaded stages.

14.5 The line with mismatch
---------------------------

The table gives bench delayline of ``signoff sim signoff/hayline.toml delayline`` at each corner (commit
400f22a, extracted), the extremes over the five mismatch samples, in ps. Evenness is the largest step over the
average step.

=======  ===========  =============  =============  ===========  ============  ===========
corner   temperature  tau(0)         tau(31)        step_ps      ratio         evenness
=======  ===========  =============  =============  ===========  ============  ===========
tt       -40 C        517.3-525.0    1079.5-1102.6  23.4-25.9    2.082-2.101   1.29-1.40
tt       105 C        548.3-554.7    1169.8-1189.8  24.9-25.2    2.127-2.146   1.22-1.26
ss       -40 C        674.1-684.8    1379.1-1415.9  30.7-32.3    2.036-2.068   1.35-1.38
ss       105 C        687.5-697.5    1405.0-1445.3  32.6-35.2    2.039-2.073   1.41-1.46
ff       -40 C        414.4-418.4    828.2-843.5    20.1-22.0    1.997-2.020   1.51-1.61
ff       105 C        451.4-456.5    930.6-945.1    18.9-20.5    2.058-2.075   1.21-1.33
=======  ===========  =============  =============  ===========  ============  ===========

Rows delay_min, delay_max, delay_step and delay_monotonic hold at every corner and temperature: tau(0) is 697.5 ps
at worst against 700, tau(31) 828.2 ps at least against 800, the largest step 35.2 ps against 50 and the smallest
5.5 ps (ff -40 C). The architecture's targets are still missed: tau(0) at ss by 37.5 ps against 660, tau(31) at ff
by 11.8 ps against 840, and the largest step runs to 1.61 times the average at ff -40 C against 1.3. The same runs
read the distortion figure (row line_distortion) at 25.2 to 51.3 ps, against 10 ps. One run of the bench on the
extraction took 87 to 100 s of CPU time (tt 87.2, ss 97.8 and ff 99.8 s on average over each corner's ten runs,
on a shared machine), so the row's 30 runs take about 47 CPU minutes.

14.6 Wire on the budgeted nets
------------------------------

The table gives the extracted wire of the budgeted nets, read with ``python3 -m hayline.netcap``, against the
budgets and the drawing of commit c3aca03.

========  ==========  ==========  ==========
net       budget, fF  c3aca03     400f22a
========  ==========  ==========  ==========
s1        4           8.5         8.5
s2 to s4  12          19.8-21.9   23.0-25.3
s5        11          19.5        21.1
m         20          23.8        23.8
md        40          43.3        40.6
qs        8           12.9        12.9
qsb       8           17.6        17.6
========  ==========  ==========  ==========

The loaded nodes grew with their eighth unit and the wider columns. md lost 3 fF with the sixth column and is now
0.6 fF over its budget. The line band was not redrawn per column (note 13.1), so the band's share of each stage
node, about 10 fF, is still there.

14.7 The recovered clock's tap
------------------------------

On the five-stage line s4 lies about three quarters of the way from m to md, against about three fifths on the
six-stage line, so the tap inverter on s4 moved rclk's rising edge later. Bench decoder_tb on the extraction
(``signoff sim signoff/hayline.toml decoder_tb``) then found an rclk edge in the next bit at tt and a runt on rclk
at ff. A tap at s3, which carries m, through two inverters (0.42/1.12 um on s3 and 0.84/1.68 um driving mh_tap)
still failed at each corner, as the extraction of commit 690ff3b did when run the same way. The table gives the
first error each run printed.

=======  ================================================  ================================================
corner   commit 690ff3b, extracted                         commit 400f22a, extracted
=======  ================================================  ================================================
tt       rclk crosses 20 % of the supply 63 times rising   rclk crosses 20 % of the supply 65 times rising
         against 64 bits                                   against 64 bits
ss       q does not follow m within a symbol in bit 7      q does not follow m within a symbol in bit 7
ff       none (code 15, 0 errors, ring offset -4.1 ps)     ringdiv does not complete 16 ring periods in
                                                           calibration 0
=======  ================================================  ================================================

At ff the ring closes 2.35 ns after cal rises and ringdiv falls 1.15 ns after md, on both lines, so ringdiv's
rise comes 4.2 ns plus 32 ring half-periods after cal, while the bench allowed 2.5 ns plus 32 times 800 ps. The
line's ring half-period at the code the search found is 747 ps against 734 ps on the old line. The tap and the
bench's schedule were mended together with the recovered clock's gates (note 16).

15. Edge flops redrawn for their aperture
=========================================

Both edge flops are now the same rising-edge TSPC flop (``dec_tspc_set``). The set flop samples md on m's rising
edge as before. The clear flop samples mdi, md inverted, on the rising edge of mb, m inverted, and drives the
latch's XLc through one inverter from its active-low output. Both flops are released and reset from qsb, the clear
flop through one more inverter (qsbb). The pfet-stacked clear flop (``dec_tspc_clr``) is gone. In the flop, the
evaluation pair N2 and N3 is 1.68 um (was 1.2 um), a's pull-up 2.4 um (was 0.84 um) and N1 0.84 um (was
0.42 um). Figures in this section
come from bench aperture (``bench/aperture.sp``) on Magic's extraction (capacitance only), either through
``make bench-aperture`` on the commit named, or from scratch runs that took the extraction of commit 690ff3b, cut
out the old flops' devices and put a candidate in as a schematic with no wire of its own. The scratch runs were
not committed, and their figures are only a guide, because the drawn candidate's own wire later moved every
window by 15 to 40 ps.

The table gives the drawn flops' figures at each corner, in ps, on the extraction of commit 6d9e9b6. Setup is the
worst of both flops and both senses of md, and hold the worst of both flops.

At ss bench aperture stopped with no figures ("search 2 never failed, so its edge lies beyond its bracket"): with md
falling up to 250 ps after m's rising edge in case 1, the set flop still did not move qs by a tenth of the supply,
so that search's far end never failed within the bench's 250 ps reach. The ss clock-to-qs figures below are read
from the run's first pass (``tq`` less ``tem``), which completed.

==================================  ======  ======  ======
figure                              tt      ss      ff
==================================  ======  ======  ======
setup, set flop, md rising          18.9    --      17.1
hold, set flop, md rising           6.0     --      8.2
setup, set flop, md falling         -110.4  < -250  -74.1
setup, clear flop, md falling       29.7    --      27.1
hold, clear flop, md falling        -7.8    --      -10.8
setup, clear flop, md rising        60.6    --      43.6
worst setup                         60.6    --      43.6
worst hold                          6.0     --      8.2
settled clock-to-qs, set flop       203.7   263     167.8
settled clock-to-qs, clear flop     291.6   373     243.9
dq, m to q                          435.1   --      362.7
code                                22      --      31
==================================  ======  ======  ======

Against the extraction of commit 690ff3b at tt, the worst setup fell from 103.6 to 60.6 ps and the worst hold from
29.5 to 6.0 ps, while clock-to-qs rose from 178.2 to 203.7 ps (set) and from 286.8 to 291.6 ps (clear). The worst
setup is still the clear flop's late clear of note 15.4, about four times its 15 ps, and the clear flop's setup on
a falling md is about twice it. The ss and ff runs took 143 and 168 CPU seconds (with the layout build and
extraction). The drawn block passes
``signoff run signoff/decoder.toml`` on commit 6d9e9b6 (DRC, LVS, extraction, the layout fault, and delay_step at
36.9 ps at worst without mismatch). On that extraction m carries 19.8 fF of wire (23.8 fF before), md 42.3 fF
(43.3 fF), qs 12.9 fF and qsb 18.7 fF (17.6 fF), and the stage nodes are unchanged.

15.1 The drawn flops before the change
--------------------------------------

On the extraction of commit 690ff3b (``make bench-aperture CORNER=tt``) the clear flop's clock-to-qs was 286.8 ps
and the set flop's 178.2 ps, against 97.3 and 99.4 ps on the schematic, and m's edges at the flops were 46 and 53
ps (20 to 80 %). The clear flop's worst setup was 103.6 ps (md rising, late wrong clears) and its hold 29.5 ps. The
set flop's setup and hold on a rising md were 18.1 and 8.0 ps, the nearest of any flop to the budget.

15.2 Sense-amplifier flops, not kept
------------------------------------

A StrongARM flop with md against a self-biased inverter at 0.71 V did not resolve when md was low: the reference
side's nfet had too little overdrive, and an md edge 250 ps after m's rising edge still set the latch (scratch, tt).
Against a local complement of md it resolved in about 50 ps, and the set flop's window was -4.7 to 23.1 ps, but
its output reached set_n 121 ps after m and qs 100 ps later, so clock-to-qs was 208 ps. The clear flop on a
local mb then sat 47 to 60 ps late (setup -51.4, hold 113.9 ps). A pfet-input StrongARM on m for the clear flop
charged clr through four series pfets: at ss -40 C clr took 400 ps to rise, m's next edge cut it short, and the
latch was left near 0.7 V, which stopped the bench. None of these was drawn.

15.3 The clear flop as the set flop on inverted clock and data
--------------------------------------------------------------

With the clear flop made from the set flop on mb and mdi, the scratch runs gave setup and hold of 14.3 and 16.7 ps
for the set flop and -0.1 and 19.8 ps for the clear flop at tt, and 8.1 and 13.7 ps and -4.9 and 17.4 ps at ss.
Both windows were within or near the budget. The clear flop's setup on a rising md stayed at 55.1 ps at tt and
73.1 ps at ss (note 15.4).

15.4 Late clears when md rises just before m falls
--------------------------------------------------

When md rises a few tens of ps before m falls, mdi falls just before mb rises, and the flop's node a (pulled up
through the d and clk pfets only while mb is low) reaches only 0.3 to 0.8 V. Node b then stays partly charged, the
output NAND is held off by mdi, and 500 ps later, when md falls again and mdi returns high while mb still holds,
the NAND fires and clears the latch. This is the late wrong decision of note 10.2 in the new flop. A faster
mdi fall shortens it (mdi's nfet at 0.42, 0.84 and 3 um gave 84.1, 55.3 and 30.1 ps in scratch runs at tt), and a
stronger a pull-up barely does (0.84 to 2.4 um took 55.1 to 52.9 ps). The fix that was not drawn is an output stage
that does not take d, so that the flop acts only on what b holds at the edge.

15.5 Sharp local clocks and their wire
--------------------------------------

On m's own 45 ps edges the flop's window (setup plus hold) was 30 to 33 ps wide at tt. A set flop on mbb and mdd
(m and md through two inverters each) and the clear flop on mb and mdi narrowed both windows to about 12 ps in the
scratch runs, which put setup and hold within 15 ps for both flops at tt, the late clears of note 15.4 aside (30.1
ps). Drawn, the four inverters' outputs carry 9 to 17 fF of wire each, and on the extraction of commit 333048f
(with the keeper shortened in the netlist, note 15.6) the set flop's clock-to-qs was 342 ps and its window moved to
51.8 and -23.4 ps. The set flop went back to m and md (commit 6d9e9b6).

15.6 The latch held at mid-rail
-------------------------------

On the extraction of commit 333048f bench aperture stopped at tt: a clear pulse cut short at the edge of the window
left qs at 1.30 V until the next trial. The path from qs through qsb, qsbb, the clear flop's NAND and clr back to XLc
is a negative loop, and with the long-channel keeper it outgained the latch's own loop. A short-channel keeper
(0.42 um, l = 0.15 um) removed the stop but added 30 to 50 ps to clock-to-qs. With the set flop back on m and md,
the long-channel keeper ran without a stop at tt (scratch run of the same extraction with the netlist edited), so
it was kept.

15.7 The model's margins with the aperture
------------------------------------------

A trial of bench model that ran bench aperture on the corner's decoder netlist and took the worst hold off the
early margin and the worst setup off the late margin gave, on commit 6d9e9b6 (20000 bits a lane, extracted
decoder), 119.4 ps early and 11.6 ps late at tt and 109.5 ps early and 41.0 ps late at ff, against 60 ps. The same
runs without the aperture read 72.2 and 84.6 ps late. The clear flop's late clear of note 15.4 therefore takes the
late side below its limit, and at ss bench aperture stops. The trial is not kept, and the model's margins still
leave out the aperture (pending key model-aperture) until the clear flop acts only on what it holds at its edge.

16. The lane on the extracted decoder
=====================================

The lane's configuration now simulates Magic's extraction of the drawn decoder (capacitance only) in every bench.
Figures in this section are from ``signoff sim`` of the bench named on the extraction of the commit named, or from
a probe deck that drives the extracted decoder alone with 80 bits of Manchester PRBS7 at a fixed code and times
its nodes.

16.1 The recovered clock's tap
------------------------------

On the extraction of commit 3d4cd6f the lane at tt lost rclk edges (bench lane: 116 bits received against the 127
that a comparison needs) and decoder_tb stopped on a missing rclk rising edge. The probe at code 9, tt, found
mh_tap swinging only from 0.25 to 1.65 V. Its 0.42/1.12 um inverter at s4 drove 27.2 fF of wire back to the
recovered-clock gates beside the flops, and rclk's rising edges spread 180 ps about a 1 GHz grid. q also follows a
mid-bit edge of m later than planned. The same probe timed q 190 to 300 ps after the edge at the decoder's pin
and the gates from the tap to rclk at about 240 ps, against the 150 ps and the single inverter that a tap at s4
was placed for.

Three taps were tried in the probe before the one kept. The line's output md with one inverter gave clean edges
and 21 ps of spread, but put rclk's rising edge 1.0 ns after the mid-bit edge that it belongs to, past the next
mid-bit edge. s5 and s4 through two inverters, the first one small so that the stage node sees about a unit's
gate, put it 0.94 and 0.86 ns after. The tap is now s3 with one 1.0/2.5 um inverter, and the gates after it are
about twice as wide as before (Xth1 to Xth3, the held-on gate, the xor's pass gates and Xro). On the five-stage
line of note 14, s3 lies a little further along, and bench decoder_tb on the extraction (``signoff sim``, commit
of the merge of both changes) read:

=======  ======  ======  ============  ===========  =============  ============
corner   code    errors  rclk jitter   ring offset  q before rclk  q after rclk
=======  ======  ======  ============  ===========  =============  ============
tt       13      0       41.9 ps       3.7 ps       317.8 ps       560.4 ps
ff       20      0       44.7 ps       7.0 ps       346.8 ps       575.7 ps
=======  ======  ======  ============  ===========  =============  ============

At ss the bench stopped because q followed the first change of the data 657 ps after m, against the 500 ps the
bench allows: the clear flop acts slowly after a long run of ones (note 10.1). The flops of note 15 and a wider
latch took that to 502 ps (``doc/attempts/decoder_ss-1.rst`` to ``-3.rst``). The tap inverter is now 0.84/2.1 um
(note 16.3). With it decoder_tb on the extraction read 0 errors at tt and ff, a ring offset of 6.5 ps and rclk
jitter of 53.0 ps at tt (commit b1bdc7d, which differs only in the clear flop's clock inverter) and a ring offset
of 9.4 ps at ff (commit 27ed5e3).

16.2 The ring's closure
-----------------------

With the tap mended, decoder_tb at tt stopped on its ring schedule: ringdiv completed 16 ring periods 29.5 ns after
cal rose, against the 28.6 ns that the bench allowed. sel_r and sel_rn carry 50 and 61 fF of drawn wire and the
ring branch's enable gates, and with the first cut's 1.26/1.26 um NAND and 0.84/1.68 um inverter sel_r rose 3.0 ns
after cal. Those drivers are now 3.36/3.36 and 2.52/5.04 um, and sel_r rises 2.7 ns after cal, most of it the
settle detector's hold age. ringdiv then follows md by 1.5 ns through the divider's five ripple stages, so the
bench now holds cal for the closure, 32 ring half-periods and 4.5 ns, in place of 2.5 ns.

16.3 The line and rclk after the flops
--------------------------------------

With the edge flops of note 15 and the tap of note 16.1 on the five-stage line of note 14, bench delayline at ss
(five mismatch samples, commit 5a30789, extracted) read tau(0) up to 707.8 ps at 105 C, against 700, and 697.5 ps
before. The clear flop's clock and data inverters load m and md, and the tap inverter loads s3. Probes that
halved the clear flop's inverters, shrank the tap inverter to 0.42/1.12 um or made the output inverter 1.3 times
wider each took 1.3 to 2.8 ps off that sample. The loaded stages' sources went to 1.45 times the first stage's
(700.7 ps at ss, one sample of ten over, and tau(31) at ff down from 841.9 to 821.3 ps), and then to 1.5 times
with the tap inverter at 0.84/2.1 um. The first stage's sources could not grow, because a sixth p finger does not
fit its column. A clear flop's clock inverter of 1.68/3.36 um, tried with them, took m's load down and tau with
it, and decoder_tb read the ring half-period 10.02 ps over tau at ff against 10 (commit b1bdc7d), so it is back at
2.4/4.8 um.

The probe deck at ss, code 4, on commit 5a30789's extraction found rclk's low pulse a runt (down to 0.9 V) after a
change of q: at ss q changes only about 360 ps before mh, and the xor's 0.84/1.68 um pass gates left xor part way
up when mh moved. That runt lost des4 a word in the lane at ss (bench lane: 116 bits received). With the pass gates
at 1.68/3.36 um the same probe found every rclk low pulse full and its rising edges within 31 ps (commit e486db2).

16.4 Run time on the extraction
-------------------------------

The extraction makes every decoder deck slower. One delayline run takes 87 to 100 s of CPU time against about 50 s on
the schematic, decoder_tb 3 to 4 minutes against 12 s, and the lane deck 4.8 to 5.4 s a simulated bit on a loaded
machine against 2.3 to 2.6 s. Two changes keep the repeated runs down. The model and lane benches at one corner
run the same front-end deck and the same nominal line decks, and ``hayline/ngspice.py`` now reuses a run whose deck
and included files (comments aside) are the same as an earlier one's, keyed by their hash, from ``build/reuse``.
The front-end, data and ring decks of the lane and model benches at tt gave equal keys (commit 3d4cd6f), so the
model bench takes those three runs from the lane bench when it runs second, as signoff orders them. The nominal line's 32 codes also run as two decks side by side, which gave the same margins and code at
tt and took the model bench from 8.6 to 5.6 minutes of wall time.

16.5 The ring divider at ss -40 C
---------------------------------

The ring divider's clock, dclk, came from a NOR of md and sel_rn (0.42/0.84 um) that drove its own 10.4 fF of
drawn wire and the first divider stage. With the ring's half-period near 740 ps at ss -40 C the NOR's two series
pfets left dclk at 1.50 V, and the first stage toggled 16 times for 19 rising edges of dclk, so ringdiv did not
complete its 16 ring periods within a calibration and the ring count read low. This was seen in bench decoder_tb's
deck at ss, run with probes on the divider up to the first calibration on the extraction of commit b907df8 (the
bench itself stops earlier at ss, on q, so its calibration check had not run there). The NOR now drives two
inverters beside it (0.84/1.68 and 1.26/2.52 um), which drive dclk's wire, so md's load is unchanged. On the
extraction of the change, the same deck reads dclk at 1.84 V, the first stage toggles on every rising edge of dclk,
and ringdiv's two edges lie 16 ring periods (23.6 ns) apart. DRC, LVS and extraction pass (`signoff run
signoff/decoder.toml --only drc,lvs,pex`). At ss -40 C ringdiv's first edge follows md's first edge of the ring by
2.2 ns, through the NOR, the two inverters and the divider's five stages.

18. The model's margins as the budget reads them
================================================

The model's margins were rewritten so that each side of the window is a quarter bit (250 ps at 1 Gb/s) less its
named items, as the decoder's timing budget reads. The items are random jitter at 1e-12, centring, the
calibration residual, drift, distortion, interval and the flops' aperture. They come from the pair of edges that
sets the worst margin of the worst lane, and ``hayline/margin.py`` forms both the items and the margin from the same
lines. Figures in this section are from the model on the extracted decoder, from ``python3 -m hayline.lane`` run
outside signoff on the header and netlist that ``signoff sim`` writes for bench model at the corner, with bench
aperture's step left out (note 18.3). Each figure names the commit of its run.

18.1 Runs shared between benches
--------------------------------

The model and lane benches took the front end and the nominal line from each other through a cache keyed by the
decks' hash (note 16.4), which the project's rules forbid. The cache is gone, every bench runs its own decks, and
none writes a result for another. Ten mismatch draws of the model's own (note 18.5) and eight data delays a code
(note 18.6) would have made bench model far longer, so its decks were made cheaper in these ways:

* every data delay is measured at codes 0, 8, 16 and 31, which place the band, and at the seven codes about the one
  nearest 0.75 T, where the logic trains every lane; any other code a lane ends on is run before the lanes are
  judged,
* the nominal ring runs at every fourth code and about that band, and is taken straight between them; a lane that
  ends at or next to a code not run has that code run and the logic calibrates again,
* the mismatch and drift runs measure the data delays at the trained code alone and the ring there and at the
  codes either side of it,
* a code change settles 0.5 ns before a window's first edge in place of 1 ns, because the window's first two edges
  measure nothing.

The table gives the cost of ``signoff sim signoff/hayline.toml model --corner tt`` under ``/usr/bin/time -v`` on
the extracted decoder, with one ngspice run at a time (``HAYLINE_WORKERS=1`` on the second). The first run had three
draws and an empty cache, with its line's runs set to one at a time and the front end beside them. The second had ten draws and stopped at bench aperture's step (note 18.3), which is read
after every other run, so it carries the whole cost.

=======  ========  =========
commit   CPU, min  wall, min
=======  ========  =========
4586db1  22.2      18.4
4357b67  24.1      24.2
=======  ========  =========

A corner's model still costs about 23 CPU minutes, and bench lane 23.7 at tt (commit d002562), of which the lane
deck is about 13. The front end (about 4.5 minutes) simulates the whole extracted decoder as rxbuf's load, because
rxbuf's output settles over its first 20 bits, and each of the twelve draw and temperature runs costs 30 to 60 s.
Since note 6.11 the front end loads rxbuf with the decoder's input stage alone and takes about half a CPU minute.

18.2 Items of the window
------------------------

Each side's items are taken at the pair of edges that sets its margin. Centring is the trained mean decision
point's distance from 0.75 T, the residual is half the largest ring step next to the code plus two counts (or the
realised residual where larger), drift is that edge's own data delay's drift, and distortion is the edge's decision
point less the lane's mean, so it carries both the line's history and polarity and the difference of the two
flops' decision points. Interval is the pair's spacing at the decoder input against half a bit (early) or a bit
(late). The table gives the worst lane's items in ps, from the model with 20000 bits a lane on commits ce08924
(tt), 46869f7 (ss) and d002562 (ff), which differ only in how many codes the nominal line runs at.

==========================  =====  =====  =====  =====  =====  =====
item                        tt     tt     ss     ss     ff     ff
                            early  late   early  late   early  late
==========================  =====  =====  =====  =====  =====  =====
quarter bit                 250    250    250    250    250    250
random jitter at 1e-12      79.5   79.5   79.5   79.5   79.5   79.5
centring                    8.6    -4.7   -0.8   5.8    6.5    -6.9
calibration residual        19.4   19.4   20.1   20.2   17.4   17.2
drift                       16.0   22.7   23.4   33.9   12.7   17.1
distortion                  44.7   33.4   51.3   44.1   26.0   26.5
interval                    15.8   28.9   12.6   22.8   12.7   24.7
margin without aperture     65.9   70.7   63.8   43.6   95.2   91.9
==========================  =====  =====  =====  =====  =====  =====

The aperture is not in these margins (note 18.3). The late side at ss misses 60 ps by 16.4 ps before it, with
drift and distortion the largest items.

The early side's distortion is the line's history. A rising edge after a half-bit pulse that followed a whole bit
(rise500_1000) runs 703.9 ps at code 15, and one after a whole bit 758.2 ps, so two pulses of history show a spread
that the four-variant table of note 8.3 averaged away.

18.3 The flops' aperture
------------------------

The model applies each flop's setup to the late side and its hold to the early side of its own polarity's delays:
the set flop decides on m's rising edges against md's edge from m's falling edge, and the clear flop the other way.
``hayline/lane.py`` reads both flops' figures from bench aperture's deck run on the corner's decoder netlist. On
commit 4586db1's extraction that deck stops at tt ("md lands less than half of reach from E in search 2 of pass
0", the set flop's case after a half-bit pulse) and at ff ("E comes less than 100 ps after m's previous edge in
search 2 of pass 2"), as the signoff benches ``aperture`` at tt and ff also read. A check that cannot run fails,
so with the deck bench model failed at every corner. Bench model therefore runs without it, and its margins leave
the aperture out (pending key model-aperture), until flops that the deck can measure are drawn. The rate sweep
still runs the deck and stops on these flops.

18.4 The target
---------------

The decoder blanks until its flops decide, (setup - hold) / 2 after md's edge, so the target centres the mean of
the two decision points on 0.75 T:

    target = round(128 T / (0.75 T + ring offset - flop centre))

where the ring offset is the ring half-period less tau and the flop centre is the mean of the set flop's and the
clear flop's (setup - hold) / 2, both at tt on the extraction. ``model.rate_target`` holds the rule for bench
lane_fast and the rate sweep, with the constants ``RING_OFFSET_TT`` (5.5 ps, decoder_tb) and ``FLOP_CENTRE_TT``
beside it. The reset value of 169 was set from the ring offset alone, so ``FLOP_CENTRE_TT`` is 0 until the reset
value is set again from bench aperture's tt figures, and a test holds ``TargetReset`` equal to the rule.

18.5 Mismatch and drift
-----------------------

Bench model draws ten mismatch samples of its own (seeds 11 to 20, five at -40 C and five at 105 C, each judged
against the nominal line at its own temperature) and prints how many it used (``mismatch_draws``). Drift is taken
over the longest interval between two good calibrations that the logic allows, the recal period and the grant and
calibration time-outs read from the logic's package (71680 wclk, 1147 us at 1 Gb/s), with each data delay's own
slopes: temperature from both ends, supply from VDD - 30 mV and VDD + 30 mV, the larger change taken. The table
gives them in ps from the model on the commits of note 18.2, per C, for 30 mV, and the drift over the interval.

===========  =====  =====  =====  =====  =====  =====
delay        tt     tt     tt     ss     ss     ss
             per C  30 mV  drift  per C  30 mV  drift
===========  =====  =====  =====  =====  =====  =====
rise500      0.48   -13.6  16.0   0.35   -21.7  23.4
rise1000     0.55   -20.6  23.3   0.34   -30.4  32.1
fall500      0.08   -17.7  18.1   -0.19  -30.1  31.0
fall1000     0.27   -21.4  22.7   -0.07  -33.6  33.9
===========  =====  =====  =====  =====  =====  =====

The supply sets most of the drift, about 1 ps a mV at ss, against the 10 ps that the budget allows for 30 mV. At
ss the rising delays grow with temperature and the falling ones shrink, a swing that the mean's secant of note 8.3
did not show. The architecture places both items in the line's topology, so no further sizing was tried here.

18.6 Agreement with the lane
----------------------------

The review found the model's early side 20 to 43 ps wider than the lane's own waveforms showed (design review R39),
while the agreement row, which compared the worse side alone, read 4.2 % at ss. Two causes were found. The line's
data delays were measured from a 60 ps source edge through two bench inverters, and after one pulse of history,
so an edge after a half-bit pulse that followed a whole bit, the shortest delay of the line, was never measured.
The line's deck now drives m through rxbuf's own output stage, device for device, and its window of nine pulses puts
each polarity after each pair of half-bit and whole-bit pulses once. The model interpolates each edge's delay over
its two previous pulses. The front-end fit also ran on the PRBS7 pattern that the lane deck sends, so it now fits
fixed-seed random bits, and the agreement is taken on a pattern it never saw.

The agreement row now takes the larger of the two sides' errors. Both are printed signed in ps, model less lane,
with each side's noise-free margin at md (the aperture left out of both). The table gives bench lane on the
extracted decoder in ps.

======  =======  ==========  ===========  ==========  ===========  =======
corner  commit   lane early  model early  lane late   model late   error
======  =======  ==========  ===========  ==========  ===========  =======
tt      d002562  200.9       205.7        204.2       203.2        2.4 %
ss      46869f7  201.7       208.3        187.3       183.9        3.3 %
ff      4357b67  197.3       213.2        228.0       225.8        8.1 %
======  =======  ==========  ===========  ==========  ===========  =======

On commit 4586db1 the same comparison gave the model's early side 233.3, 245.2 and 216.9 ps at tt, ss and ff. At ff
the model's early side is still 15.9 ps wide. That rest was not traced, and history longer than two pulses is the
likely cause. Every row of bench lane held at all three corners.
