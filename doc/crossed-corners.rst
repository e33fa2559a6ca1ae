.. ==============================================================================
.. crossed-corners.rst   block benches at crossed corners
.. ==============================================================================

===============
Crossed corners
===============

The lane is signed off at three corners: tt (1.8 V, 27 C), ss (1.71 V, -40 C, res and cap high) and ff (1.89 V,
105 C, res and cap low). The specification allows a supply of 1.8 V +-5 % and -40 to 105 C, so the process,
supply, temperature and passives can also meet in combinations that these three corners leave out. Each block's
shortest bench was run once at eight such crossings. These runs are not part of CI and change no corner, row or
bench of the lane's configuration.

1. Crossings
============

The crossings are extra corners in ``bench/crossed.toml``, which includes the lane's configuration and with it
the locked corners, benches and rows. The table gives each crossing's conditions.

==========  =======  ======  =====  ============  =======================================
crossing    process  supply  temp   res and cap   against the locked corners
==========  =======  ======  =====  ============  =======================================
ss_cold_hv  ss       1.89 V  -40 C  high          slow transistors cold at high supply
ss_hot      ss       1.71 V  105 C  high          slow transistors hot
ff_hot_lv   ff       1.71 V  105 C  low           fast transistors hot at low supply
ff_cold     ff       1.89 V  -40 C  low           fast transistors cold
ss_rc_low   ss       1.71 V  -40 C  low           slow transistors, low passives
ff_rc_high  ff       1.89 V  105 C  high          fast transistors, high passives
sf          sf       1.8 V   27 C   nominal       skewed, slow nfet and fast pfet
fs          fs       1.8 V   27 C   nominal       skewed, fast nfet and slow pfet
==========  =======  ======  =====  ============  =======================================

The kit moves res and cap together, so the skewed processes run with both nominal.

2. Runs
=======

``make crossed`` runs each of the eight benches below at each crossing with ``signoff sim``, one bench and one
crossing at a time, each in its own folder under ``build/crossed``, and then writes sections 3 and 4 of this
document with ``make crossed-table``. The figures below came from three shells of ``make crossed-runs``, each
given a part of the crossings in ``CROSSED_CORNERS``, at commit 853672f, followed by ``make crossed-table``. Two of
the shells recorded the tree as dirty, because a long model run beside them rewrote the long-run document and the
plots; no circuit, bench or script differed from the commit. The figures come from ngspice on the schematic, with
no mismatch (``--samples 0``).

The benches are clkbuf_tb, ser4_tb, menc_tb, txdrv_tb, rxfront_tb, des4_tb, decoder_tb and delayline. The lane
and model benches were not run. The block rows carry their own list of temperatures (-40 and 105 C), which would
replace the corner's temperature, so each run is given the crossing's temperature with ``--at temp``. signoff
leaves out rows that carry mismatch samples under ``--samples 0``, which are all of delayline's rows, so the table
script reads every figure from the runs' logs and prints it beside its row's limit. The limits are those of the
rows in the lane's configuration and the locked limits, unchanged.

At ss_hot and ff_cold the block benches with a temperature list (clkbuf_tb, ser4_tb, menc_tb, txdrv_tb, des4_tb)
meet the conditions that CI already runs at ss 105 C and ff -40 C. CI runs delayline there with mismatch samples
alone, and decoder_tb and rxfront_tb at neither crossing.

.. include:: crossed-table.rst

5. Findings
===========

Every bench ran to the end at every crossing, and no bench's own search or window limited it. No block stops
working at a crossing. clkbuf, ser4, menc, rxfront and des4 meet every row at every crossing, and the decoder
decodes its 64 bits without error at all eight. Three rows are missed, and two of them already miss at the locked
corners.

5.1 Decoder ring offset
-----------------------

The ring half-period sits 13.8 ps above tau at ff_rc_high (code 16), against 10 ps. The row is met at the locked
corners and at the other seven crossings (0.8 to 8.8 ps). tau on data is the mean over every mid-bit edge of the
PRBS7 stream, half of which follow a 500 ps pulse, while the ring runs with pulses near 750 ps. At ff_rc_high the
delay line's edges after 500 ps pulses come 46.0 ps (rising m) and 46.8 ps (falling m) ahead of those after
1000 ps, the largest history effect of any crossing, against 19.5 and 9.7 ps at ss_rc_low, whose offset is
0.8 ps. The offset beyond 10 ps is therefore the same pulse-history effect that holds the line distortion row
open (design note 4.18). The ring still closes on live data within 1.4 ps of a clean start there.

The first run of these crossings, on the decoder before its mux and output trim (commit 3deec99), also read
14.4 ps at ss_cold_hv. The trim of design note 4.17 brought that crossing to 8.8 ps and moved ff_rc_high from
12.7 to 13.8 ps. The miss is listed in the pending list, since no locked corner holds passives high with fast
transistors.

5.2 Line distortion
-------------------

The nominal line's distortion is 15.4 to 36.6 ps over the crossings, against 10 ps, and largest at ff_rc_high
and ss_hot. The row already misses at the locked corners and stands in the pending list, so the crossings add no
new failure to it.

5.3 Driver output resistance
----------------------------

txdrv misses 120 to 180 ohm at three crossings: 198.7 ohm pulling up at ss_rc_low, 207.1 ohm pulling down at
ss_hot and 86.0 ohm pulling down at ff_cold. These are the misses already pending at the locked corners.
ss_rc_low differs from ss at -40 C only in its passives and gives nearly its pull-up (199 ohm in the pending
list), because the output pfet in triode sets the resistance. ss_hot and ff_cold are conditions that CI already
runs. ff_hot_lv pulls down at 176.2 ohm, within 4 ohm of the limit.

5.4 Small margins
-----------------

Some rows are met with little to spare. At ff_cold the line reaches 817.2 ps at code 31 against at least 800 ps,
and the code nearest 750 ps is 27 of 31. The rxbuf eye is 461.9 ps at fs and 462.3 ps at ss_rc_low against at
least 455 ps. menc's symbol width error is 15 ps at ss_rc_low against 20 ps. sf gives the front end's largest
intervals, 31.7 ps to the boundary and 30.8 ps mid-bit to mid-bit, against 45 ps, with 18.4 ps of duty-cycle
distortion at the rxbuf output.

decoder_tb and delayline find the code nearest 750 ps in different runs (a bisection on one 1000 ps pulse from
rest, and a sweep of all codes), and at ss_rc_low and ff_rc_high they chose codes one apart (11 and 10, 16 and 15).
