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

| cell | function |
|---|---|
| clkbuf | bench clock buffer from a 50 ohm source |
| ser4 | 4:1 double-edge serialiser on ck250 and ck500 |
| menc | glitch-free Manchester encoder, a ck1g mux of two retimed copies |
| txdrv | tapered inverter driver, about 150 ohm out |
| pad | kit ESD diodes, about 100 fF |
| term | res_high_po Thevenin termination to mid-rail |
| rxbuf | MIM-coupled self-biased inverter and two inverters |
| decoder | current-starved 5-bit delay line, edge flops, SR latch, recovered clock, ring mode, /32 divider |
| des4 | 1:4 double-edge deserialiser with a single-edge output rank |

## 2. Results

Every figure below comes from ngspice on the schematic (no layout is drawn yet), with the kit's models at the
named corner, from the run of `signoff run signoff/hayline.toml` in the CI run of this revision. A run of 136 bits
proves no low error rate: it shows that those bits came through. The figures in this section were taken before
the lane's delay-line code came from the logic, when it was the one nearest 750 ps in a tau sweep of the same run.
Bench lane now uses lane 0's code from the logic's calibration on the 16-lane model at the same corner, and bench
model prints the model's figures (`doc/design-notes.rst`, section 8, and `doc/model-long.rst`).

The table gives the lane's figures (bench lane) with both neighbours switching.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors (bits compared) | 0 (at least 127) | 0 (136) | 0 (136) | 0 (136) |
| far-pad eye height, mV | at least 300 | 660 | 593 | 649 |
| rxbuf output eye width, ps | at least 275 | 448 | 396 | 465 |
| rclk jitter, peak to peak, ps | at most 120 | 77 | 104 | 65 |
| energy, pJ/bit | at most 40 (stretch 25), at tt | 13.2 | 10.6 | 16.3 |
| delay-line code (tau, ps) | | 14 (750) | 3 (762) | 29 (752) |

The delay line was run alone over its 32 codes with 5 mismatch samples at -40 C and 105 C at each corner (bench
delayline). The table gives the worst of the ten runs at each corner.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| tau at code 0, ps | at most 700 | 512 | 669 | 403 |
| tau at code 31, ps | at least 800 | 971 | 1285 | 733 (missed) |
| largest step, ps | at most 50 | 27.1 | 50.3 (missed) | 18.8 |
| smallest step, ps | above 0 | 10.3 | 13.1 | 6.9 |

The project adds rows for the design review's cases, run at tt: the ring half-period is 9.6 ps longer than tau at
code 14 (at most 10 ps), a ring closed while m carries data runs within 5.4 ps of a clean start (at most 10 ps),
the decoder alone makes no error in 64 bits, and menc shows no runt on 0,1,1 or 1,0,0.

The block benches were run at tt with `make bench-NAME` (schematic). The table gives their main figures.

| bench | figures at tt |
|---|---|
| clkbuf_tb | duty error 1.9 ps at 1 GHz, 1.6 ps at 250 MHz; delay 94 ps |
| ser4_tb | q valid 888 ps of each bit; 0 errors in 48 bits from the kit flops |
| menc_tb | no runt on 0,1,1 or 1,0,0; symbol width error 5 ps; 0 errors in 46 bits |
| txdrv_tb | output resistance 148 ohm up, 149 ohm down; far swing 680 mV into the termination |
| rxfront_tb | far swing 678 mV; rxbuf eye 467 ps, duty-cycle distortion 3.3 ps, delay 207 ps (quiet neighbours) |
| decoder_tb | 0 errors in 64 bits at code 14; dq 192 ps; rclk jitter 47 ps; ring half-period minus tau 9.6 ps |
| des4_tb | 0 errors in 144 bits across two resets; setup 1900 ps and hold 2062 ps at the kit flops |

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending` with their reasons.

The lane deck costs 2.5 s of ngspice analysis time per simulated bit on one thread (cpu_s_per_bit, 173 ns at each
corner), against a goal of 2. Most of it is the device count of the nine cells and the logic's eight kit flops at
about four Newton iterations a time point. The whole CI run (`.ci/run` on a clean clone with an empty HOME, 8
cores, the three lane corners in parallel) took 8 minutes 45 seconds of wall time and 38 minutes of CPU.

## 3. Running it

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`.
`signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment and runs the lane deck at tt (`CORNER=ss` for another corner), printing its figures |
| `make test` | builds the environment, runs the tests (pytest) and `signoff run signoff/hayline.toml` |

`make bench-NAME` runs one block bench at tt (`clkbuf_tb`, `ser4_tb`, `menc_tb`, `txdrv_tb`, `rxfront_tb`,
`decoder_tb`, `des4_tb`, `delayline`, `model`). `make devtables` rewrites `doc/devtables-tt.txt`, and `make plots`
the channel's loss plot, the eye plots of the last lane run at tt and the model's plots from a new model run at tt.
`make model-long` runs the model for 10^6 bits a lane at tt, ss and ff (`LONG_CORNERS`, `LONG_BITS`) and writes
`doc/model-long.rst`. CI runs `.ci/run`, which calls `make test` and prints the pending list.

## 4. Files

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a cell |
| `bench/` | ngspice block benches and the delay-line sweep |
| `channel/` | the interposer ladder's generator, its netlist and its S-parameter tools |
| `hayline/` | the lane and model script, the 16-lane model, device tables and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with project-written inputs in `tests/cases/` |
| `doc/` | design review, design notes, device tables and plots |
