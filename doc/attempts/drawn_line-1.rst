.. ==============================================================================
.. drawn_line-1.rst     first attempt on the drawn delay line
.. ==============================================================================

==========================================================
Drawn delay line, attempt 1: the first cut drawn as it was
==========================================================

The first drawing of layout/decoder.py put the first-cut schematic into rows as it stood: the current sources in
the line's row beside their switches, one unit a slot between the stages, and the settle detector's NAND and NOR
gates in the logic rows with direct taps on l0 and the six stage nodes. It passed DRC in KLayout and Magic and
matched the schematic in LVS. Magic's extraction (capacitance only, a run of ``signoff extract
signoff/decoder.toml decoder`` made for this attempt) gave, in fF of wire:

=====  ====  ====  ====  =====  ====  ====  ===  ===
l0     s1    s2    s3    s4     s5    s6    md   m
=====  ====  ====  ====  =====  ====  ====  ===  ===
63.3   68.9  85.8  81.8  105.0  64.9  57.6  125  32
=====  ====  ====  ====  =====  ====  ====  ===  ===

against 1 fF estimated on each line node and 3 fF on md and m. Bench delayline of signoff/decoder.toml on that
extraction read 876 ps at code 0 at tt -40 C and 947 ps at tt 105 C, against 464 ps on the schematic, and the delay
fell at codes 4 and 12 (925 after 931 ps, 1084 after 1120 ps at tt -40 C). The detector's taps ran up to 140 um
along the line; they moved to sense inverters beside the stages (design note 9.1).

Outcome: delay_min, delay_step and delay_monotonic missed at tt and ss; no row was judged at ss, whose md edges
left the bench's windows.
