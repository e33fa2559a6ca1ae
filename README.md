# hayline

hayline is a die-to-die lane IP for SKY130 1.8 V chiplets on a silicon interposer. A link is 16 lanes of
1 Gb/s. Each lane sends data and clock together as Manchester code at 2 GBd over a 3 mm interposer wire. A
res_high_po Thevenin termination at the far pad flattens the wire's RC response, and an asynchronous decoder
recovers data and a 1 GHz clock with a delay line that blanks each bit-boundary edge, so the receiver has no
PLL and no CDR. The delay line is trained by closing it into a ring and counting its edges.

## 1. Block diagram

The lane is shown below. Bench clocks of 1 GHz, 500 MHz and 250 MHz enter through `clkbuf`, and the logic's
last TX flops and first RX flops are kit standard cells in the lane deck.

```
 txclk 250 MHz                                                                             rxclk 250 MHz
 4b > SER4 > MENC > TXDRV > PAD = bump = 3 mm channel = bump = PAD > RXBUF > DECODER > DES4 > 4b
        ^       ^                    two neighbours              TERM           | code  |
   ck250 ck500  ck1g                                                            q, rclk, ringdiv
```

The table lists the cells.

| cell | function |
|---|---|
| clkbuf | bench clock buffer from a 50 ohm source |
| ser4 | 4:1 double-edge serialiser on ck250 and ck500 |
| menc | glitch-free Manchester encoder, a ck1g mux of two retimed copies |
| txdrv | tapered inverter driver, about 150 ohm out at tt |
| pad | kit ESD diodes, about 100 fF |
| term | res_high_po Thevenin termination to mid-rail |
| rxbuf | MIM-coupled low-threshold inverter held at its trip point by a replica, and two inverters |
| decoder | six current-starved stages with a unary bank of 31 MIM units and a VDD over R replica bias, edge flops, SR latch, recovered clock, ring mode, /32 divider |
| des4 | 1:4 double-edge deserialiser with a single-edge output rank |

The logic in `rtl/` (SystemVerilog) serves 16 lanes on a 62.5 MHz word clock: ser16, des16, a PRBS7 generator
and checker, a register block, the grant logic for the far receiver's calibration requests, and `seq`, which trains
each lane's delay line by counting ringdiv's edges over 256-wclk windows in a binary search. `doc/logic.rst`
gives its ports, registers and bench. The 16-lane model in `hayline/` takes its parameters from block runs at the
corner and runs the logic in Icarus to find each lane's code.

## 2. Results

The lane's configuration simulates the drawn decoder, extracted, in every bench, and the other cells are
schematics with estimated wire loads. Each table names the run behind it, either the CI run of `.ci/run` on a
clean clone of the commit named or `signoff sim` of one bench on that commit, and whether it comes from the model,
the schematic or the extraction. A lane run compares 136 bits, which shows that those bits came through
and proves no low error rate. A rate from the model is an estimate with 8 ps rms of random jitter a edge and no
other noise.

### 2.1 Lane

The table gives bench lane's figures on transistors with both neighbours switching, with the decoder extracted,
from the CI run of commit d38cf1e. The delay-line code is lane 0's code that the logic found on the model at the
same corner.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors (bits compared) | 0 (at least 127) | 0 (136) | 0 (136) | 0 (136) |
| delay-line code from the logic | | 15 | 6 | 22 |
| far-pad eye height, mV | at least 300 | 658 | 588 | 648 |
| rxbuf output eye width, ps | at least 275 | 469 | 460 | 468 |
| mid-bit to boundary interval, worst against 500 ps, ps | at most 45 (project) | 21.4 | 34.1 | 22.4 |
| mid-bit to mid-bit interval, worst against 1000 ps, ps | at most 45 (project) | 14.2 | 18.1 | 12.1 |
| rclk jitter, peak to peak, ps | at most 120 | 63.4 | 68.0 | 64.6 |
| energy, pJ/bit | at most 40 (stretch 25), at tt | 16.9 | 13.1 | 21.3 |
| model against transistors, noise-free margin, larger of the two sides' errors, % | at most 20 | 2.4 | 3.3 | 8.1 |
| model less transistors, bit-boundary side, ps | | +4.8 | +6.7 | +15.9 |
| model less transistors, next mid-bit side, ps | | -1.0 | -3.5 | -2.1 |

The agreement row times the lane's own waveforms at the decoder's input and md and sets each side's noise-free
margin against the model's on the same edges, with the flops' aperture left out of both. The model's front end
is fitted on fixed-seed random bits, so the lane's PRBS7 pattern is one that the fit never saw. In the CI run of
commit 5d45dfd, where the model's line delays came from a 60 ps source edge after one pulse of history and the row
took the worse side alone, it read 16.1, 4.2 and 9.9 %, while the model's bit-boundary side stood 20 to 43 ps wider
than the lane's (design notes 18.6).

### 2.2 Model and logic

Bench model fits the front end's edge times from a transistor run at the corner on fixed-seed random bits, takes
the line's eight data delays (each polarity after each pair of half-bit and whole-bit pulses, with m driven through
rxbuf's own output stage) and ring half-periods from runs of the decoder alone, draws each lane's mismatch from ten
mismatch runs of its own (five at each temperature end), takes each data delay's drift from runs at both
temperature ends and at VDD - 30 mV and + 30 mV over the longest interval between two good calibrations that the
logic allows (71680 wclk, 1147 us), and runs the RTL in Icarus to train the 16 lanes. Each side of the window is a
quarter bit less its items, which `hayline/margin.py` computes on the pair of edges that sets the worst lane's
margin. The edge flops' aperture is not included, because bench aperture's deck stops on the drawn flops (pending
key model-aperture). The figures are from the CI run of commit d38cf1e, extracted decoder, 20000 bits a lane.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| calibration of all 16 lanes, wclk | at most 2048 | 1354 | 1354 | 1354 |
| margin, bit-boundary side, ps | at least 60 | 65.8 | 63.8 | 94.8 |
| margin, next mid-bit side, ps | at least 60 | 70.7 | 43.6 (missed) | 92.0 |
| codes of the 16 lanes | | 15 | 6 | 22 to 23 |
| mismatch draws | | 10 | 10 | 10 |

The table gives each side's items at the worst lane, in ps (same run).

| item | tt early | tt late | ss early | ss late | ff early | ff late |
|---|---|---|---|---|---|---|
| random jitter at 1e-12 | 79.5 | 79.5 | 79.5 | 79.5 | 79.5 | 79.5 |
| centring | 8.7 | -4.7 | -0.8 | 5.8 | 6.7 | -6.9 |
| calibration residual | 19.5 | 19.5 | 20.1 | 20.2 | 17.5 | 17.0 |
| drift | 16.0 | 22.7 | 23.4 | 33.9 | 12.7 | 17.1 |
| distortion | 44.7 | 33.4 | 51.3 | 44.1 | 26.0 | 26.5 |
| interval | 15.8 | 28.9 | 12.6 | 22.8 | 12.7 | 24.7 |

The late margin at ss misses by 16.4 ps and stands pending with three recorded attempts
(`doc/attempts/margin_late-1.rst` to `-3.rst`). Drift, most of it the supply (about 1 ps a mV at ss), and the
line's distortion over two pulses of history are each several times their 10 ps budgets, and both have their
causes in the line's topology. In the CI run of commit 5d45dfd the model, with its line delays measured after one
pulse of history from a 60 ps source edge, gave 102.4 and 46.6 ps at ss.
`make model-long` ran the model for 10^6 bits a lane at each corner on commit 853672f, before the settle detector
read the line through sense inverters (`doc/model-long.rst`), with 0 errors in 16 x 10^6 bits at each corner. The model runs
at 1.5 x 10^6 to 1.9 x 10^6 bits a second a lane there. `doc/plots/training_trace.png` shows the 16 lanes' codes
against wclk and `doc/plots/bathtub.png` the estimated rate against a shift of tau, both from bench model at tt
(commit 853672f).

In `signoff sim` of bench logic on commit b1eec7c (cocotb on Icarus, RTL, a stand-in line of 520 + 22 x code ps,
each lane's rxclk stopped while its des4 is held), it ran 7 tests with 0 failed checks: start-up of 16 lanes and
530,096 PRBS7 bits without error, a rate beyond the line's range reported as cal_fail on all 16 lanes, targets at
both ends of the line, a recalibration in traffic with every word once and in order, a grant that never comes and a
late one, and a failed recalibration that keeps the last good code. The reset test found 0 outputs unknown after
reset.

Bench flow takes the logic through the stock OpenROAD flow on sky130hd, one lane hardened and placed sixteen times,
and times it whole at ss_n40C_1v60 and ff_100C_1v95 with a 5 % derate: setup slack 0.083 ns, hold slack 0.113 ns,
0 route violations and no net that breaks the antenna rule, in 488 s and 24.2 CPU minutes on 8 shared cores
(commit a976622, `doc/logic.rst` section 6, `doc/plots/logic_layout.png`).

### 2.3 Delay line and decoder

The delay line was run alone over its 32 codes with 5 mismatch samples at -40 C and 105 C at each corner (bench
delayline on the extracted decoder, CI run of commit 5d45dfd). The table gives the worst of the ten runs at each
corner.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| tau at code 0, ps | at most 700 | 549.2 | 690.4 | 452.9 |
| tau at code 31, ps | at least 800 | 1047.9 | 1352.2 | 807.7 |
| largest step, ps | at most 50 | 25.0 | 34.9 | 21.3 |
| smallest step, ps | above 0 | 9.9 | 11.1 | 3.6 |
| largest data delay from the ring half-period less the offset, ps | at most 10 (project) | 34.5 (missed) | 47.5 (missed) | 42.3 (missed) |

In the CI run of commit 53612ee the row's 30 runs took 140 to 225 s each, about 90 CPU minutes in all. Ten runs of
`signoff sim signoff/hayline.toml delayline --corner tt` took 157 s of CPU time a run on commit 0449f63 against
174 s on commit b907df8, on the extraction and on a shared machine, with 13 % fewer Newton iterations, so the 30
runs should take about 80 CPU minutes in CI (design note 6.20).

Bench decoder_tb finds the code nearest 750 ps at each corner by its own search and runs the decoder alone
(CI run of commit 5d45dfd, extracted).

| figure | limit | tt | ff |
|---|---|---|---|
| code found | | 14 | 22 |
| bit errors in 64 PRBS7 bits | 0 | 0 | 0 |
| ring half-period minus tau, ps | within 10 | 5.8 | 9.4 |
| ring closed on live data against a clean start, ps | at most 10 | 0.005 | 0.16 |
| dq, m to q, ps | | 378 | 314 |
| rclk jitter, decoder alone, ps | | 52.5 | 45.4 |

At ss the bench stops before it prints: it needs q to follow a mid-bit edge of m within a symbol, and on the
extraction q follows by 502 ps at bit 7 (rows ring_offset, ring_closed_on_live_data and decoder_errors stand
pending at ss, with three attempts in `doc/attempts/decoder_ss-1.rst` to `-3.rst`). The edge flops' clock-to-qs,
373 ps at ss, takes most of it (design notes 15 and 16.1). One run took 299 s of CPU time at tt on commit 0449f63
against 416 s on commit b907df8 (`signoff sim` on the extraction, shared machine, design note 6.20), and the CI run of
commit 53612ee spent about 39 CPU minutes on the three corners.

Bench aperture bisects the time from a sampling edge of m to the md edge that the line launched, for both edge
flops and both senses of md, at the code nearest 1000 ps (`signoff sim` at each corner on commit f4c21d8,
schematic with estimated wire loads). Where the flop must act, the latch node's clock-to-q may grow by at most
10 % over its settled value, and where it must not, that node must stay within 10 % of the supply of its rail.
Setup (md before the edge) is taken from the next mid-bit side of the window and hold (md after it) from the
bit-boundary side. `doc/design-notes.rst` (section 10) gives each case.

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| setup, worst of both flops and senses, ps | 15 | 69.6 (clear flop) | 71.8 (clear flop) | 61.8 (clear flop) |
| hold, worst of both flops, ps | 15 | 44.2 (clear flop) | 50.8 (clear flop) | 36.7 (clear flop) |
| setup and hold of the set flop on a rising md, ps | | 14.4 and 17.7 | 14.9 and 15.9 | 21.9 and 13.0 |
| dq, ps | | 194 | 261 | 160 |
| CPU time, s | | 69 | 70 | 71 |

These are the first cut's flops. The flops now drawn (design note 15, `make bench-aperture` on the extraction of
commit 6d9e9b6) give a worst setup of 60.6 ps at tt and 43.6 ps at ff, the clear flop's late clear, and a worst
hold of 6.0 and 8.2 ps; at ss the bench stops because its search never brackets the set flop's falling-md case.

### 2.4 Block benches

The block benches run at each corner at -40 C and 105 C. The table gives the worst of the two temperatures, from
the CI run of commit 56d77e7 (schematic), txdrv_tb's row from that of commit 1654529 and des4_release's from
`signoff sim` on commit b1eec7c (schematic). These cells and their benches have not changed since. des4_release
releases des4 eight times from a kit flop on wclk, at phases of rclk 125 ps apart.

| bench | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| clkbuf_tb | duty error, ps | at most 15 | 4.7 | 5.5 | 5.9 |
| ser4_tb | q valid, ps | at least 700 | 886 | 848 | 908 |
| menc_tb | symbol width error, ps (runt on 0,1,1 and 1,0,0) | at most 20 (none) | 8 (none) | 15 (none) | 4 (none) |
| txdrv_tb | output resistance up and down, ohm | 120 to 180 (project) | 124 to 173 | 158 to 207 (missed) | 86 to 158 (missed) |
| des4_tb | bit errors in 144 bits across two resets | 0 | 0 | 0 | 0 |
| des4_release | failed releases of des4 in 8 from a wclk flop (ck250's latest first rise, ps) | 0 | 0 (1625) | 0 (1913) | 0 (1467) |

Bench rxfront_tb runs driver, pads, channel with both neighbours switching, term and rxbuf over 127 bits. The table
gives its figures from the CI run of commit 56d77e7 (schematic), and the cells and the bench have not changed since
except for a comment.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| far-pad eye height, mV | | 661 | 615 | 649 |
| rxbuf output eye width, ps | at least 455 (project) | 473 | 466 | 469 |
| mid-bit to boundary interval, ps | at most 45 (project) | 19.2 | 22.6 | 21.0 |
| mid-bit to mid-bit interval, ps | at most 45 (project) | 17.8 | 15.2 | 12.4 |
| duty-cycle distortion, ps | | 5.8 | 1.2 | 0.9 |

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending` with their reasons.

`doc/datasheet.rst` is the lane's datasheet, which sets these figures against the specification's limits with
its pins, registers, calibration and plots. `doc/timing_budget.rst` follows a bit from the far pad to the
recovered clock and splits the decoder's window at tt, ss and ff into its items against their allotments and
the model's margins.

### 2.5 Crossed corners

`make crossed` runs each block bench once, outside CI, at eight crossings of process, supply, temperature and
passives that the three corners leave out (`doc/crossed-corners.rst`, commit 853672f, schematic). No block stops
working at a crossing. Beyond the misses already pending, the ring half-period sits 13.8 ps over tau at ff with
1.89 V, 105 C and high passives, against 10 ps, and that miss is on the pending list.

### 2.6 Run time

The CI run of commit e7d3aaa, with the cheaper decoder_tb and delayline decks of design notes 6.16 to 6.20 and the buffered ring divider of design note 16.5 (a clean clone, empty HOME, nothing else on the machine), ended with exit 0 in 45.3 minutes of wall time and 299 CPU minutes on 8 cores (user and system time of `.ci/run`), still over the budget of 45 minutes and 200 CPU minutes. The tests and the decoder's own configuration took 3.8 minutes, the lane's benches 36.1 minutes and its faults 5.5 minutes. The lane benches and the delay line's 30 runs started first and ended at 16.7 and 18.8 minutes, and the flow, started 16.7 minutes in, took 18.8 minutes (39.8 CPU minutes) and set the end of the benches.

The CI run of commit 53612ee, with the cheaper decks of design notes 6.10 to 6.15 (a clean clone, empty HOME, nothing else on the machine after its first minutes), took 57.0 minutes of wall time and 357 CPU minutes on 8 cores (user and system time of `.ci/run`), still over the budget of 45 minutes and 200 CPU minutes. Its rows were those of the run of commit d38cf1e within 1 ps, but it ended with exit 2: the planted fault circuit_code_bits_reversed stopped bench model on a ring window that the deck had shortened, so the window was restored (design note 6.12) and the whole CI run was not repeated on that change.

The CI run of commit d38cf1e, the first in which every bench runs its own decks (a clean clone, empty HOME; two bench runs of another branch at nice 19 beside it for part of its first hour), ended with exit 0 in 66.0 minutes of wall time and 422 CPU minutes on 8 cores (user and system time of `.ci/run`), over the budget of 45 minutes and 200 CPU minutes. The lane's spec benches took 52.2 minutes and its faults 7.3 minutes. Without shared runs the model bench costs about 24 CPU minutes a corner and the lane bench about as much (design notes 6.9 and 18.1).

The CI run of commit c324a57, the last on the schematic decoder (a clean clone, empty HOME, nothing else on the
machine), took 29.7 minutes of wall time and 169 CPU minutes on 8 cores (user and system time of `.ci/run`),
within the project's budget of 30 minutes and 200 CPU minutes. signoff starts the benches in the order of their
first rows, so the flow starts about 11 minutes in, behind the delay line's 30 mismatch runs and the model, and
sets the end of the benches (design note 11.12).

The CI run of commit 5d45dfd, the first with the extracted decoder in every bench (same set-up, nothing else on the
machine), ended with exit 0 but took 40.6 minutes of wall time and 259 CPU minutes, over the budget of 30 minutes
and 200 CPU minutes. The tests and the decoder's own configuration took about 4 minutes, the lane's benches 31.4
minutes and its faults 5.5 minutes. The extraction makes each decoder deck slower (design note 16.4): a delay-line
run takes 87 to 100 s of CPU time against about 50 s, decoder_tb 3 to 4 minutes a corner against 12 s, and the lane
deck 3.5 to 3.7 s a simulated bit against 2.3 to 2.6 s. The four lane benches ran from the start to 18.4 minutes
and the delay line's 30 runs to 21.2 minutes, so the flow started 20.1 minutes in and set the end at 31.4 minutes.
The model benches then took their front-end and nominal line runs from the lane benches through a cache of runs,
which the project has since removed, and ran in about 2 minutes each.

### 2.7 Drawn decoder

`layout/decoder.py` draws the decoder by hand with gdstk (`doc/plots/decoder_layout.png`, rendered from the GDS
by `layout/plot.py`). Each loaded stage has a column of its own, with its switches and sense inverter in the line's
band and one unit a row above them, and each unit is a narrow cell that decodes its own enable from the row and
column lines under its MIM. The line has five stages behind the mux, the first unloaded, and one output inverter.
The lane's configuration simulates Magic's extraction of this drawing (capacitance only) in every bench, and
`signoff/decoder.toml` judges the block alone. Commit e9d25cc recorded 2,431 capacitors and 2,461 fF of wire in
all for an extraction of an earlier state of this drawing, without naming the run that read them. The table's
figures are from `signoff run signoff/decoder.toml` in the CI run of commit 5d45dfd (SIGNOFF PASS, delay_step at
every corner and both temperature ends), with the wire per net read by `python3 -m hayline.netcap` from the
extraction of commit 27ed5e3, the same drawing.

| figure | limit | value |
|---|---|---|
| area, um2 | | 38,041 |
| DRC violations, KLayout deck and Magic full rules | 0 | 0 and 0 |
| LVS against `analog/decoder.spice` | match | match |
| wire on s2, s3 and s4 (eight units each), fF | 12 each | 24.5, 25.4 and 23.5 |
| wire on s5 (seven units), fF | 11 | 21.6 |
| wire on s1 (no units) and l0, fF | 4 and none | 9.0 and 32.0 |
| wire on m and md, fF | 20 and 40 | 20.5 and 40.4 |
| wire on qs and qsb, fF | 8 each | 13.1 and 18.9 |
| layout fault (`layout_unit_gate_phase.patch`) | caught | caught by LVS |

Every stage node carries about twice its wire budget, and qs and qsb more than that (pending key
`decoder-wire-budgets`); about 10 fF of each stage node is coupling inside the line's band (design notes 13.1 and
14.6). Section 2.3 gives bench delayline on this extraction at every corner.

### 2.8 Lane at 1.25 Gb/s

Bench lane_fast runs the lane deck of section 2.1 at 1.25 Gb/s with bench clocks of 1.25 GHz, 625 MHz and
312.5 MHz. The front end's fit and the line's data delays are taken at that rate, and the logic trained the
nominal line on the model with the target round(128 T / (0.75 T + 5.5 ps)) for T = 800 ps, which is 169, the
reset value. Its rows are stretch rows at tt alone, so signoff runs it at tt only. The figures below come from
the CI run of commit 5d45dfd, with the decoder extracted and both neighbours switching. Its lane deck took 3.28 s a
simulated bit.

| figure | limit | tt |
|---|---|---|
| bit errors (bits compared) | 0 (at least 127), stretch | 0 (136) |
| delay-line code from the logic | | 7 |
| far-pad eye height, mV | | 639 |
| rxbuf output eye width, ps (400 ps symbol) | | 373 |
| mid-bit to boundary interval, worst against 400 ps, ps | | 16.7 |
| mid-bit to mid-bit interval, worst against 800 ps, ps | | 15.6 |
| rclk jitter, peak to peak, ps | | 70.5 |
| energy, pJ/bit | | 14.0 |
| noise-free margin on transistors, early and late, ps | | 177.5 and 149.9 |
| model's noise-free margin on the same edges, early and late, ps | | 204.8 and 149.2 |
| model against transistors, noise-free margin, worse side, % | | 0.5 |

The 136 bits show that the lane runs at 1.25 Gb/s at tt and prove no low error rate. `make rate-sweep` ran
the model from 0.8 to 1.4 Gb/s at the three corners on commit e26b703, with the schematic decoder (`doc/rate-sweep.rst`, from the model
with 8 ps rms of random jitter a edge). At 1.25 Gb/s every lane calibrates at tt, ss and ff, but the late
margin is 44.3 ps at tt, 29.6 ps at ss and 53.2 ps at ff, against the 60 ps that the specification asks at
1 Gb/s. Each side of the window starts at 200 ps in place of 250 ps, while the 79.5 ps of random jitter stays
and the drift, residual and distortion shrink little with the shorter code (drift 16.9 ps at 1.25 Gb/s against
19.5 ps at 1 Gb/s, tt). The line reaches 0.75 T at ss up to 1.25 Gb/s only, because its code 0 rings at 582 ps,
and 13 of 16 lanes report cal_fail at 1.3 Gb/s. At ff its code 31 rings at 899 ps, short of the 943 ps that
0.8 Gb/s asks, and every lane reports cal_fail there.

### 2.9 Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each
must turn a row that passes into one that fails. The table lists them.

| patch | slip | configuration | row that catches it |
|---|---|---|---|
| `circuit_code_bits_reversed.patch` | code bits 0 and 4 swapped in the decoder's port list, which the extraction follows | hayline.toml | margin_early_typical (bench model at tt) |
| `des4_retime_phase.patch` | des4's retiming flop clocked on the early sampler's phases | hayline.toml | des4_errors_typical (bench des4_tb at tt) |
| `logic_search_comparison.patch` | the binary search keeps a bit when the ring is already too slow | hayline.toml | logic_failures (bench logic) |
| `layout_unit_gate_phase.patch` | the unit's transmission-gate pfet drawn on en in place of enb | decoder.toml | LVS |

The two typical-corner rows repeat margin_early and des4_errors at tt alone, so that the faults' runs stay short.
The code-bit slip took margin_early_typical to -56.8 ps and margin_late to -86.1 ps at tt (`signoff sim` of bench
model on a patched copy of commit 5a30789, extracted decoder).
The des4 slip gave 22 and 5 errors in 144 bits at tt, -40 and 105 C (`signoff sim` of des4_tb on a patched
copy of commit fd1c798, schematic).

## 3. Running it

The project needs ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 (numpy, scipy, scikit-rf,
matplotlib, pytest and cocotb, installed by the Makefile) and the sign-off command `signoff`.
`signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, trains the nominal line with the logic on the model and runs the lane deck at tt with that code (`CORNER=ss` for another corner), printing its figures |
| `make test` | builds the environment, draws the decoder (`make layout`), runs the tests (pytest) and `signoff run` on every configuration in `signoff/` (`decoder.toml`, then `hayline.toml`) |

`make bench-NAME` runs one bench at tt (`clkbuf_tb`, `ser4_tb`, `menc_tb`, `txdrv_tb`, `rxfront_tb`,
`decoder_tb`, `des4_tb`, `des4_release`, `delayline`, `aperture`, `model`, `lane_fast`, `logic`, `flow`), and `make logic-synth`
synthesises the logic in Yosys. `make flow` takes the logic through the stock OpenROAD flow on sky130hd into
`build/flow` (never committed; one lane hardened and placed sixteen times), and `make flow-plot` renders
`doc/plots/logic_layout.png` from its GDS. `make devtables` rewrites `doc/devtables-tt.txt`, and `make plots`
the channel's loss plot, the eye plots of the last lane run at tt and the model's plots from a new model run at tt.
`make layout` draws the decoder into `build/layout/decoder.gds` (never committed) and `make layout-plot` renders
`doc/plots/decoder_layout.png` from it with KLayout's Python module (`$PYTHON_EXE`).
`make model-long` runs the model for 10^6 bits a lane at tt, ss and ff (`LONG_CORNERS`, `LONG_BITS`) and writes
`doc/model-long.rst`, in which a corner whose run exited non-zero is marked, and the target then fails. signoff sim
also exits non-zero when a row misses. `make rate-sweep` runs the model and the logic's calibration at eight rates from 0.8 to
1.4 Gb/s at tt, ss and ff (`RATE_CORNERS`) through `bench/rates.toml`, on two cores, and writes
`doc/rate-sweep.rst`. It took 116 CPU minutes and 79 minutes of wall time on commit e26b703. `make crossed`
runs the block benches at the crossed corners of `bench/crossed.toml`, one run at a time, and writes the table of
`doc/crossed-corners.rst` with each run's exit status and time. It fails after writing the table when a run exited
non-zero or its status or time is unknown. It is not part of CI. CI runs `.ci/run`, which
calls `make test` and prints the pending list.

## 4. Files

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a cell |
| `layout/` | the decoder's layout script (gdstk) and its plot script |
| `bench/` | ngspice block benches, the delay-line sweep, and the configurations of the crossed corners and the rate sweep |
| `channel/` | the interposer ladder's generator, its netlist and its S-parameter tools |
| `hayline/` | the lane and model script, the 16-lane model, device tables and measurements |
| `rtl/` | the logic, one SystemVerilog module a file |
| `flow/` | the logic's OpenROAD flow: configurations of the top and the lane, their SDCs, hooks, the run script, bench flow and the layout plot script |
| `tb/` | the logic's cocotb bench and harness, and the calibration entry point that the model calls |
| `signoff/` | sign-off configurations (`hayline.toml` for the lane, `decoder.toml` for the drawn decoder), the locked limits and the pending list |
| `tests/` | pytest tests, with project-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, timing budget, design review, design notes, the logic's document, long model runs, the rate sweep, attempt records, device tables and plots |
