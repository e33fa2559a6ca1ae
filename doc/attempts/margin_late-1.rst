.. ==============================================================================
.. margin_late-1.rst    first attempt on the late margin at ss
.. ==============================================================================

======================================================
margin_late, attempt 1: mux, line output and ring trim
======================================================

At commit 5034ab1 the model bench at ss gave 76.8 ps early and 55.0 ps late (schematic block runs, 20000 bits a
lane). The worst late lane lost 32.6 ps to distortion, and about half of that was a rise-fall difference: a falling
edge of m took 27.6 ps longer through the line than a rising one at code 7 and ss -40 C. The mux gave 25.2 ps of
it, the stages 20.2 ps, Xob2 7.5 ps, and Xob1 took 25.2 ps back, while the mux's part swings to -24.2 ps at ss
105 C (design note 4.16). Four changes were made to the decoder:

- the mux's data and ring branches were doubled to 7.2/2.4 um and its hold branch cut to 1.2/0.42 um, which takes
  a quarter to a third off the mux's rise-fall difference at both ends of the temperature range;
- Xob1's nfet went from 1.8 to 2.3 um, which puts its trip point lower on s6's ramp and brings the line's
  difference at ss -40 C to 3.8 ps;
- the ring branch was made an eighth stronger than the data branch, because with equal branches decoder_tb read
  the ring half-period 11.0 ps over tau at tt and 10.9 ps at ss, beyond the ring_offset row (design note 4.17);
- the bias resistor went from 46 to 48 squares, because the faster line left code 31 at 808 ps at ff -40 C.

The model bench judged commit ccee78a (schematic block runs, 20000 bits a lane). The table compares the worst late
lane at ss with commit 5034ab1, in ps.

=================  =======  =======
item               5034ab1  ccee78a
=================  =======  =======
window at 750 ps   250      250
centre             -7.1     -9.8
residual           -22.8    -24.5
drift              -30.4    -27.6
distortion         -32.6    -25.6
interval           -22.5    -22.5
noise-free margin  134.6    140.1
random jitter      -79.5    -79.5
margin             55.0     60.6
=================  =======  =======

The margins at every corner are given below, in ps. The model counted no error in 20000 bits on each of the 16
lanes at any corner.

======  =========  ==========  =========  ==========
corner  5034ab1    5034ab1     ccee78a    ccee78a
        early      late        early      late
======  =========  ==========  =========  ==========
ss      76.8       55.0        85.2       60.6
tt      91.5       83.8        99.8       87.2
ff      105.3      102.3       104.1      97.7
======  =========  ==========  =========  ==========

Two states before the commit were also run at ss. With equal mux branches and 46 squares the model gave 79.4 ps
early and 67.2 ps late, but decoder_tb missed ring_offset. With the ring trim and 46 squares it gave 84.5 and 62.3
ps. The trim lengthens the trained tau at ss, because the model's ring offset at ss fell from 6.1 to 0.6 ps on
lane 0 against the 7.4 ps that the target's reset value assumes, so the late centre item grew from -3.6 to -9.8
ps.

decoder_tb at commit ccee78a found code 8 at ss, 15 at tt and 23 at ff, with the ring half-period 5.6, 5.5 and
5.8 ps over tau, a ring closed on live data within 0.9, 0.4 and 0.5 ps of a clean start, and no error in 64
bits at each corner. The tt offset of 5.5 ps gives round(128 / 0.7555) = 169, so the target's reset value
stays, and the delayline bench's offset went from 9.6 to 5.5 ps. The delayline bench with 5 mismatch samples at
-40 and 105 C at each corner gave the worst figures below.

===============  ==================  ===================
row              commit 5034ab1      commit ccee78a
===============  ==================  ===================
delay_min        659.1 ps, ss 105 C  623.7 ps, ss 105 C
delay_max        821.5 ps, ff -40 C  813.7 ps, ff -40 C
delay_step       42.4 ps, ss -40 C   43.6 ps, ss 105 C
delay_monotonic  8.3 ps, ff -40 C    5.2 ps, ff -40 C
line_distortion  41.1 ps, ss 105 C   40.8 ps, ss 105 C
===============  ==================  ===================

line_distortion's ten figures spread from 19.2 to 40.8 ps at ss, 16.9 to 35.7 ps at tt and 12.8 to 29.1 ps at ff,
against 26.7 to 41.1, 19.6 to 29.9 and 13.6 to 26.9 ps at commit 5034ab1, so the trade of design note 4.16 shows
at tt and ff.

The late margin at ss is met by 0.6 ps, and every other row of these benches holds at every corner except
line_distortion, which was open before and stays open. The late side still loses 27.6 ps to drift and 25.6 ps
to distortion, each against 10 ps in the budget. Most of the distortion is now the edge after a 500 ps pulse,
which comes up to 37 ps early at code 8 because the units charge their last part through the transmission
gates' pfets (design note 4.18). The range moved down, so delay_max at ff -40 C has 13.7 ps left against 21.5 ps
before.

The lane bench at tt on commit ccee78a (schematic, transistor deck at code 16) counted 0 errors in 136 PRBS7 bits
and gave 14.3 pJ/bit, 53.2 ps of recovered-clock jitter, a far-pad eye of 658 mV, a buffer eye of 465 ps, 8.2 %
between model and transistor margins, and decoder-input intervals 24.9 ps (boundary) and 13.9 ps (mid-bit) from
nominal, so every lane row holds there. At ss (code 8) it counted 0 errors in 136 bits with 84.7 ps of jitter,
a 588 mV far-pad eye, a 459 ps buffer eye, 8.1 % between model and transistor margins and intervals of 34.3 and
18.5 ps. The lane was not run at ff.
