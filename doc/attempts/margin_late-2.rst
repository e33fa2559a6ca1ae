.. ==============================================================================
.. margin_late-2.rst    second attempt on the late margin at ss
.. ==============================================================================

=============================================================
margin_late, attempt 2: the ring branch closer to the data's
=============================================================

On the extracted decoder of commit 27ed5e3 bench model at ss gave 102.4 ps early and 46.6 ps late, against 60 ps
(``signoff sim signoff/hayline.toml model --corner ss``, 20000 bits a lane). Its worst lane lost 21.4 ps to
centring, because the ring half-period sits 12.8 ps under tau at lane 0's code and the lanes train tau long. The
mux's ring branch was 1.25 times its data branch, set on the schematic. At 1.15 times (6.21/18.63 um, drawn and
extracted, not committed) the same bench at ss read the offset at -6.4 ps and the margins at 96.7 ps early and
52.9 ps late.

Outcome: missed by 7.1 ps. The change was not run at tt and ff, where decoder_tb already reads the ring 9.4 ps over
tau at ff (commit 27ed5e3) and a weaker ring branch moves it further over its 10 ps, so it was not kept.
