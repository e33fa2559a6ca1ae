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

RESULTS_TABLE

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
`decoder_tb`, `des4_tb`, `delayline`). `make devtables` rewrites `doc/devtables-tt.txt` and `make plots` the
channel's loss plot. CI runs `.ci/run`, which calls `make test` and prints the pending list.

## 4. Files

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a cell |
| `bench/` | ngspice block benches and the delay-line sweep |
| `channel/` | the interposer ladder's generator, its netlist and its S-parameter tools |
| `hayline/` | the lane script, device tables and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with project-written inputs in `tests/cases/` |
| `doc/` | design review, design notes, device tables and plots |
