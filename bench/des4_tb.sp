des4_tb  des4 on PRBS7 with two resets and rclk runts
* ==============================================================================
* des4_tb.sp          deserialiser bench into the logic's RX flops
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* des4 has its own supply so that its energy can be read alone.

Vdes   vdes  0 {vdd}
Vlog   vlog  0 {vdd}

* ------------------------------------------------------------------------------
* Sources, 50 ohm
* ------------------------------------------------------------------------------
* The PWL values are written by the control block below.

Vq     q_src    0 pwl(0 0 1n 0)
Rq     q_src    q 50
Vrclk  rclk_src 0 pwl(0 0 1n 0)
Rrclk  rclk_src rclk 50
Vrst   rst_src  0 pwl(0 0 1n 0)
Rrst   rst_src  rst 50

* ------------------------------------------------------------------------------
* Deserialiser
* ------------------------------------------------------------------------------

Xdut   q rclk rst d0 d1 d2 d3 ck250 vdes 0 des4

* ------------------------------------------------------------------------------
* The logic's first RX flops, on ck250's falling edge
* ------------------------------------------------------------------------------

Cwd0   d0    0 10f   $ 100 um of route into the logic at 0.1 fF/um
Cwd1   d1    0 10f   $ 100 um of route into the logic at 0.1 fF/um
Cwd2   d2    0 10f   $ 100 um of route into the logic at 0.1 fF/um
Cwd3   d3    0 10f   $ 100 um of route into the logic at 0.1 fF/um
Cwck   ck250 0 20f   $ 200 um to the logic's clock root at 0.1 fF/um

Xrxinv ck250 0 0 vlog vlog ck250_b sky130_fd_sc_hd__clkinv_1
Xrx0   ck250_b d0 0 0 vlog vlog w0 sky130_fd_sc_hd__dfxtp_1
Xrx1   ck250_b d1 0 0 vlog vlog w1 sky130_fd_sc_hd__dfxtp_1
Xrx2   ck250_b d2 0 0 vlog vlog w2 sky130_fd_sc_hd__dfxtp_1
Xrx3   ck250_b d3 0 0 vlog vlog w3 sky130_fd_sc_hd__dfxtp_1
Cww0   w0    0 3f    $ one gate and a short wire in the logic
Cww1   w1    0 3f    $ one gate and a short wire in the logic
Cww2   w2    0 3f    $ one gate and a short wire in the logic
Cww3   w3    0 3f    $ one gate and a short wire in the logic

.control

* ------------------------------------------------------------------------------
* Bench timing
* ------------------------------------------------------------------------------
* rclk rising edge g is at first + g * period, with bit g of q centred on it.
* The first reset falls 350 ps after edge release1, while rclk is high, and
* the second 750 ps after edge release2, while rclk is low, so edge release + n
* is the n-th edge after reset in both. Edges runt_from to runt_to carry runts
* in place of clock pulses while rst is high.

let vsup      = @vdes[dc]
let period    = 1n
let first     = 2n
let edges     = 186
let release1  = 3
let reset2    = 88
let runt_from = 90
let runt_to   = 97
let release2  = 101
let words     = 18
let fall_skew = 70p

if vsup lt 1 or vsup gt 2.5
  echo "des4_tb error: supply of $&vsup V is outside the bench's range"
  quit 1
end

* ---- PRBS7, x^7 + x^6 + 1, seed all ones ----
let bit   = vector(edges + 1) * 0
let state = vector(7) * 0 + 1
let g = 0
while g < edges + 1
  let new = state[6] + state[5] - 2 * state[6] * state[5]
  let j = 6
  while j > 0
    let state[j] = state[j - 1]
    let j = j - 1
  end
  let state[0] = new
  let bit[g] = new
  let g = g + 1
end

* ---- q: bit g from 500 ps before edge g, 60 ps ramps ----
let qpwl = vector(2 + 4 * (edges - 1))
let qpwl[0] = 0
let qpwl[1] = bit[0] * vsup
let g = 1
while g < edges
  let edge = first + g * period
  let qpwl[4 * g - 2] = edge - 530p
  let qpwl[4 * g - 1] = bit[g - 1] * vsup
  let qpwl[4 * g]     = edge - 470p
  let qpwl[4 * g + 1] = bit[g] * vsup
  let g = g + 1
end
alter @vq[pwl] = qpwl

* ---- rclk: clean rising edges, data-dependent falling edges, runts ----
* The falling edge moves 70 ps early or late with the next bit, as it does
* when rclk is q XNOR the line's tap, to show that des4 never uses it. The
* runts cycle through pulses of half height, 80 ps, 70 % height and 650 ps.
let cpwl = vector(2 + 8 * edges)
let cpwl[0] = 0
let cpwl[1] = 0
let g = 0
while g < edges
  let edge = first + g * period
  let fall = edge + period / 2 - fall_skew
  if bit[g + 1] ne bit[g]
    let fall = edge + period / 2 + fall_skew
  end
  let top = vsup
  let width = fall - edge
  if g ge runt_from and g le runt_to
    let shape = g - 4 * floor(g / 4)
    let top   = vsup * (0.5 + 0.5 * (shape eq 1) + 0.2 * (shape eq 2) + 0.5 * (shape eq 3))
    let width = 300p - 220p * (shape eq 1) - 150p * (shape eq 2) + 350p * (shape eq 3)
  end
  let k = 2 + 8 * g
  let cpwl[k]     = edge - 30p
  let cpwl[k + 1] = 0
  let cpwl[k + 2] = edge + 30p
  let cpwl[k + 3] = top
  let cpwl[k + 4] = edge + width - 30p
  let cpwl[k + 5] = top
  let cpwl[k + 6] = edge + width + 30p
  let cpwl[k + 7] = 0
  let g = g + 1
end
alter @vrclk[pwl] = cpwl

* ---- rst: high at start, again around the runts ----
let rpwl = vector(14)
let rpwl[0]  = 0
let rpwl[1]  = vsup
let rpwl[2]  = first + release1 * period + 320p
let rpwl[3]  = vsup
let rpwl[4]  = first + release1 * period + 380p
let rpwl[5]  = 0
let rpwl[6]  = first + reset2 * period + 270p
let rpwl[7]  = 0
let rpwl[8]  = first + reset2 * period + 330p
let rpwl[9]  = vsup
let rpwl[10] = first + release2 * period + 720p
let rpwl[11] = vsup
let rpwl[12] = first + release2 * period + 780p
let rpwl[13] = 0
alter @vrst[pwl] = rpwl

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

let finish = first + (edges - 1) * period + 900p
let tick = 1p
save v(xdut.div2) v(xdut.div2_b) v(q) v(rclk) v(ck250) v(ck250_b) v(d0) v(d1) v(d2) v(d3) v(w0) v(w1) v(w2) v(w3) i(vdes) i(vq) i(vrclk)
* The fourth argument caps the internal step. Without it ngspice holds every
* step to the 1 ps print step, which costs ten times the run time. A 30 ps cap
* takes a fifth off the time points of a 20 ps cap and reads the timing figures
* within 2 ps of it.
tran $&tick $&finish 0 30p
linearize v(xdut.div2) v(xdut.div2_b) v(q) v(rclk) v(ck250) v(ck250_b) v(d0) v(d1) v(d2) v(d3) v(w0) v(w1) v(w2) v(w3) i(vdes) i(vq) i(vrclk)

let points = length(time)
if abs(time[points - 1] - finish) gt 2 * tick
  echo "des4_tb error: transient stopped early"
  quit 1
end
let half = vsup / 2
let low_level  = 0.2 * vsup
let high_level = 0.8 * vsup

* ------------------------------------------------------------------------------
* Words at the RX flops
* ------------------------------------------------------------------------------
* After a reset, d0..d3 hold bits n - 6 to n - 3 from the n-th rclk edge, for
* n = 4k + 5. The RX flops take them on the next ck250 falling edge, so they
* are read 4 ns after that change. A level between 20 % and 80 % is an error.

let errors = 0
let bits = 0
let midrail = 0
let reset_index = 0
while reset_index < 2
  let release = release1
  if reset_index eq 1
    let release = release2
  end
  let k = 1
  while k le words
    let index = floor((first + (release + 4 * k + 9) * period) / tick + 0.5)
    let sample = vector(4)
    let sample[0] = v(w0)[index]
    let sample[1] = v(w1)[index]
    let sample[2] = v(w2)[index]
    let sample[3] = v(w3)[index]
    let j = 0
    while j < 4
      let sent = bit[release + 4 * k - 1 + j]
      let got = sample[j] gt half
      let unsure = (sample[j] gt low_level) and (sample[j] lt high_level)
      let errors = errors + ((got ne sent) or unsure)
      let midrail = midrail + unsure
      let bits = bits + 1
      let j = j + 1
    end
    let k = k + 1
  end
  let reset_index = reset_index + 1
end

* ------------------------------------------------------------------------------
* Timing at the RX flops
* ------------------------------------------------------------------------------
* An edge time is the window's start plus the samples spent on the old side,
* exact to one time step for a single crossing. ck250's falling edge is taken at
* the RX flops' clock pin, after the kit inverter.

let setup = 1
let hold = 1
let clk_to_d_max = 0
let clk_to_d_min = 1
let changes = 0
let glitches = 0
let missing = 0
let reset_index = 0
while reset_index < 2
  let release = release1
  if reset_index eq 1
    let release = release2
  end
  let k = 1
  while k le words
    let up_from   = floor((first + (release + 4 * k + 5) * period) / tick + 0.5)
    let cap_from  = floor((first + (release + 4 * k + 7) * period) / tick + 0.5)
    let prev_from = floor((first + (release + 4 * k + 3) * period) / tick + 0.5)
    let span = floor(900p / tick)

    let clock = v(ck250)[up_from, up_from + span]
    if clock[0] gt half or clock[span] lt half
      let missing = missing + 1
    end
    let up = time[up_from] + tick * mean(clock lt half) * (span + 1)

    let clock = v(ck250_b)[cap_from, cap_from + span]
    if clock[0] gt half or clock[span] lt half
      let missing = missing + 1
    end
    let capture = time[cap_from] + tick * mean(clock lt half) * (span + 1)

    let clock = v(ck250_b)[prev_from, prev_from + span]
    if clock[0] gt half or clock[span] lt half
      let missing = missing + 1
    end
    let previous = time[prev_from] + tick * mean(clock lt half) * (span + 1)

    let cycle = floor(4 * period / tick) - 1
    let j = 0
    while j < 4
      if j eq 0
        let data = v(d0)[up_from, up_from + cycle]
      end
      if j eq 1
        let data = v(d1)[up_from, up_from + cycle]
      end
      if j eq 2
        let data = v(d2)[up_from, up_from + cycle]
      end
      if j eq 3
        let data = v(d3)[up_from, up_from + cycle]
      end
      let rising = (data[0] lt half) and (data[cycle] gt half)
      let falling = (data[0] gt half) and (data[cycle] lt half)
      if rising or falling
        let old_side = mean(data lt half) * (cycle + 1)
        if falling
          let old_side = mean(data gt half) * (cycle + 1)
        end
        let change = time[up_from] + tick * old_side
        if capture - change lt setup
          let setup = capture - change
        end
        if change - previous lt hold
          let hold = change - previous
        end
        if change - up gt clk_to_d_max
          let clk_to_d_max = change - up
        end
        if change - up lt clk_to_d_min
          let clk_to_d_min = change - up
        end
        let changes = changes + 1
      else
        if vecmax(data) gt half and vecmin(data) lt half
          let glitches = glitches + 1
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let reset_index = reset_index + 1
end

* ------------------------------------------------------------------------------
* Energy, input loads and q sampling over 64 bits after the first reset
* ------------------------------------------------------------------------------
* A load is the charge from its 50 ohm source over one edge divided by the
* swing, the largest over the window's edges of either sense. q_sample runs
* from rclk rising to the later of the two /2 phases, which is when the q
* samplers close, so q must hold at least this long after rclk rises. The
* energy is des4's supply alone, which also charges d0..d3, ck250 and their
* routes.

let from = floor((first + (release1 + 9) * period) / tick + 0.5)
let to = from + floor(64 * period / tick) - 1
let energy = -vsup * tick * mean(i(vdes)[from, to]) * (to - from + 1) / 64

let q_load = 0
let rclk_load = 0
let q_sample = 0
let g = release1 + 9
while g < release1 + 9 + 64
  let edge = first + g * period

  let a = floor(edge / tick + 0.5)
  let b = floor((edge + 400p) / tick + 0.5)
  let phase = v(xdut.div2)[a, b]
  let phase_b = v(xdut.div2_b)[a, b]
  if (phase[0] gt half) eq (phase[b - a] gt half) or (phase_b[0] gt half) eq (phase_b[b - a] gt half)
    let missing = missing + 1
  end
  let later = mean((phase gt half) eq (phase[0] gt half))
  let later_b = mean((phase_b gt half) eq (phase_b[0] gt half))
  if later_b gt later
    let later = later_b
  end
  let sample_time = tick * later * (b - a + 1)
  if sample_time gt q_sample
    let q_sample = sample_time
  end

  let a = floor((edge - 560p) / tick + 0.5)
  let b = floor((edge - 140p) / tick + 0.5)
  let charge = -tick * mean(i(vq)[a, b]) * (b - a + 1)
  if abs(charge) / vsup gt q_load
    let q_load = abs(charge) / vsup
  end

  let a = floor((edge - 40p) / tick + 0.5)
  let b = floor((edge + 380p) / tick + 0.5)
  let charge = -tick * mean(i(vrclk)[a, b]) * (b - a + 1)
  if abs(charge) / vsup gt rclk_load
    let rclk_load = abs(charge) / vsup
  end

  let fall = edge + period / 2 - fall_skew
  if bit[g + 1] ne bit[g]
    let fall = edge + period / 2 + fall_skew
  end
  let a = floor((fall - 40p) / tick + 0.5)
  let b = floor((fall + 330p) / tick + 0.5)
  let charge = -tick * mean(i(vrclk)[a, b]) * (b - a + 1)
  if abs(charge) / vsup gt rclk_load
    let rclk_load = abs(charge) / vsup
  end
  let g = g + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "errors = $&errors"
echo "bits = $&bits"
echo "midrail_bits = $&midrail"
if missing gt 0 or changes lt 16
  echo "des4_tb error: $&missing clock edges missing and $&changes changes on d0..d3; no timing figures"
  quit 1
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let clk_to_d_ps = clk_to_d_max * 1e12
let clk_to_d_min_ps = clk_to_d_min * 1e12
let energy_pj = energy * 1e12
let q_load_ff = q_load * 1e15
let rclk_load_ff = rclk_load * 1e15
let q_sample_ps = q_sample * 1e12
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "clk_to_d_ps = $&clk_to_d_ps"
echo "clk_to_d_min_ps = $&clk_to_d_min_ps"
echo "d_glitches = $&glitches"
echo "energy_pj = $&energy_pj"
echo "q_load_ff = $&q_load_ff"
echo "rclk_load_ff = $&rclk_load_ff"
echo "q_sample_ps = $&q_sample_ps"

.endc

.end
