.. ==============================================================================
.. delay_max-1.rst      first attempt on the drawn line's largest delay
.. ==============================================================================

=================================================================
delay_max, attempt 1: five stages and stronger loaded sources
=================================================================

The line was redrawn with five stages, the first unloaded and four loaded, and one output inverter (Xob, 6.9/13.5
um) in place of the six stages and two inverters of commit c3aca03. The units were dealt round stages 2 to 5 in
eight array rows of four, and the loaded stages' sources were drawn 1.19 times the first stage's (38.08 and 152.32
um) in columns 12.2 um wide. The drawing passed DRC and LVS and was not committed (branch line after commit
690ff3b). The table gives bench delayline (``signoff sim signoff/hayline.toml delayline``, five mismatch samples at
each corner) on its extraction, in ps.

=======  ============  ============  =============  ===========
corner   temperature   tau(0)        tau(31)        step_ps
=======  ============  ============  =============  ===========
tt       -40 C         520.6-524.6   1041.0-1062.3  21.1-22.9
tt       105 C         552.2-554.2   1130.0-1148.7  22.5-23.4
ss       -40 C         677.9-683.1   1348.2-1381.2  28.1-29.5
ss       105 C         691.7-697.6   1401.8-1423.5  30.5-32.2
ff       -40 C         417.4-419.0   798.1-815.4    18.6-22.4
ff       105 C         454.2-456.7   895.7-908.6    17.2-19.6
=======  ============  ============  =============  ===========

Outcome: delay_min holds with 2.4 ps to spare at ss 105 C, but delay_max misses at ff -40 C on two of the five
samples (798.1 and 799.7 ps). The samples spread tau(31) at ff -40 C over 17 ps, against 6 ps for the six-stage
line of commit c3aca03. The loaded stages' current takes about 2 ps of tau(31) at ff for each ps it takes off
tau(0) at ss (design note 14.3), so no source size alone leaves both rows a margin over that spread. The next
attempt grew the MIM 1.2 times, which adds to tau(31) at ff and not to tau(0) at ss, and drew the sources 1.3
times (design note 14).
