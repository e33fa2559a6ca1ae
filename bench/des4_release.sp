des4_release  des4 released from a wclk flop at eight phases of rclk
* ==============================================================================
* des4_release.sp     des4 reset released from the logic on wclk
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdes   vdes  0 {vdd}
Vlog   vlog  0 {vdd}

* ------------------------------------------------------------------------------
* Sources, 50 ohm
* ------------------------------------------------------------------------------
* The PWL values are written by the control block below. rst_n is the logic's
* synchronised reset, hold the rx reset flop's next value.

Vq     q_src     0 pwl(0 0 1n 0)
Rq     q_src     q 50
Vrclk  rclk_src  0 pwl(0 0 1n 0)
Rrclk  rclk_src  rclk 50
Vwclk  wclk_src  0 pwl(0 0 1n 0)
Rwclk  wclk_src  wclk 50
Vrstn  rst_n_src 0 pwl(0 0 1n 0)
Rrstn  rst_n_src rst_n 50
Vhold  hold_src  0 pwl(0 0 1n 0)
Rhold  hold_src  hold 50

* ------------------------------------------------------------------------------
* Release in the logic
* ------------------------------------------------------------------------------
* seq's rx reset flop, set while the logic is in reset, and the lane's output
* buffer. Its inverse clears the rxclk synchroniser of des16's write side.

Xrxrst wclk hold rst_n 0 0 vlog vlog rx_reset sky130_fd_sc_hd__dfstp_1
Xrstbf rx_reset 0 0 vlog vlog rst sky130_fd_sc_hd__buf_2
Xrelin rx_reset 0 0 vlog vlog release_n sky130_fd_sc_hd__inv_1
Cwrst  rst       0 20f   $ 200 um from the logic to des4 at 0.1 fF/um

* ------------------------------------------------------------------------------
* Deserialiser
* ------------------------------------------------------------------------------

Xdut   q rclk rst d0 d1 d2 d3 ck250 vdes 0 des4

* ------------------------------------------------------------------------------
* The logic's first RX flops and the rxclk reset synchroniser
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

Xsync1 ck250 vlog release_n 0 0 vlog vlog sync1 sky130_fd_sc_hd__dfrtp_1
Xsync2 ck250 sync1 release_n 0 0 vlog vlog rx_rst_n sky130_fd_sc_hd__dfrtp_1
Cwsy1  sync1    0 2f  $ flop to flop
Cwsy2  rx_rst_n 0 5f  $ one gate and a short wire in the logic

.control

* ------------------------------------------------------------------------------
* Bench timing
* ------------------------------------------------------------------------------
* rclk rising edge g is at first + g * period, with bit g of q centred on it.
* wclk comes from another die's clock. Its period is 1/256 long, so each pair
* of wclk cycles lands 125 ps later on rclk, and the eight releases cover one
* rclk period. hold is high before the even wclk edges and low before the odd
* ones, so des4 is held for one wclk and runs for the next.

let vsup     = @vdes[dc]
let period   = 1n
let first    = 2n
let wperiod  = 16n * 257 / 256
let wfirst   = 3n
let releases = 8
let finish   = wfirst + (2 * releases - 1) * wperiod + 19n
let edges    = floor((finish - first) / period) + 2
let fall_skew = 70p

if vsup lt 1 or vsup gt 2.5
  echo "des4_release error: supply of $&vsup V is outside the bench's range"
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

* ---- rclk: clean rising edges, falling edges moved by the next bit ----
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
  let k = 2 + 8 * g
  let cpwl[k]     = edge - 30p
  let cpwl[k + 1] = 0
  let cpwl[k + 2] = edge + 30p
  let cpwl[k + 3] = vsup
  let cpwl[k + 4] = fall - 30p
  let cpwl[k + 5] = vsup
  let cpwl[k + 6] = fall + 30p
  let cpwl[k + 7] = 0
  let g = g + 1
end
alter @vrclk[pwl] = cpwl

* ---- wclk, and hold changing on its falling edges ----
let cycles = 2 * releases + 1
let wpwl = vector(2 + 8 * cycles)
let hpwl = vector(2 + 4 * cycles)
let wpwl[0] = 0
let wpwl[1] = 0
let hpwl[0] = 0
let hpwl[1] = vsup
let n = 0
while n < cycles
  let edge = wfirst + n * wperiod
  let k = 2 + 8 * n
  let wpwl[k]     = edge - 30p
  let wpwl[k + 1] = 0
  let wpwl[k + 2] = edge + 30p
  let wpwl[k + 3] = vsup
  let wpwl[k + 4] = edge + wperiod / 2 - 30p
  let wpwl[k + 5] = vsup
  let wpwl[k + 6] = edge + wperiod / 2 + 30p
  let wpwl[k + 7] = 0
  let level = vsup * (n - 2 * floor(n / 2))
  let k = 2 + 4 * n
  let hpwl[k]     = edge + wperiod / 2 - 30p
  let hpwl[k + 1] = vsup - level
  let hpwl[k + 2] = edge + wperiod / 2 + 30p
  let hpwl[k + 3] = level
  let n = n + 1
end
alter @vwclk[pwl] = wpwl
alter @vhold[pwl] = hpwl

* ---- rst_n: the logic leaves reset before the first wclk edge ----
let npwl = vector(4)
let npwl[0] = 1n
let npwl[1] = 0
let npwl[2] = 1.06n
let npwl[3] = vsup
alter @vrstn[pwl] = npwl

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

let tick = 1p
save v(xdut.div2) v(rst) v(ck250) v(rx_rst_n) v(w0) v(w1) v(w2) v(w3)
* A 30 ps cap on the internal step, as in des4_tb
tran $&tick $&finish 0 30p
linearize v(xdut.div2) v(rst) v(ck250) v(rx_rst_n) v(w0) v(w1) v(w2) v(w3)

let points = length(time)
if abs(time[points - 1] - finish) gt 2 * tick
  echo "des4_release error: transient stopped early"
  quit 1
end
let half = vsup / 2
let low_level  = 0.2 * vsup
let high_level = 0.8 * vsup

* ------------------------------------------------------------------------------
* Each release
* ------------------------------------------------------------------------------
* An edge time is the window's start plus the samples spent on the old side,
* taken where the window holds exactly one crossing. A release fails when ck250
* leaves its low level while des4 is held, makes no single clean rise within
* 3 ns of rst's fall at des4's pin, or has other than four whole periods in the
* next 15 ns; when rx_rst_n rises before ck250's second rise after the release
* or is not high from its third until the next wclk edge; or when a bit at the
* RX flops is wrong or between 20 % and 80 %. Word k after the release is read
* 1.5 ns after it is taken, on ck250's fall k + 2, and holds bits e + 4k - 2 to
* e + 4k + 1, where rclk edge e is the first that des4's /2 divider takes.

let failures = 0
let errors = 0
let bits = 0
let start_worst = 0
let release_edge = 0
let r = 0
while r < releases
  let ok = 1
  let edge_w = wfirst + (2 * r + 1) * wperiod

  * ---- rst's fall at des4's pin ----
  let a = floor(edge_w / tick + 0.5)
  let span = floor(1.5n / tick)
  let level = v(rst)[a, a + span] gt half
  let crossings = floor(mean(abs(level[1, span] - level[0, span - 1])) * span + 0.5)
  if level[0] eq 0 or level[span] eq 1 or crossings ne 1
    echo "des4_release error: rst does not fall once within 1.5 ns of wclk edge $&r"
    quit 1
  end
  let t_fall = time[a] + tick * mean(level) * (span + 1)

  * ---- ck250 and rx_rst_n held low ----
  let a = floor((edge_w - 12n) / tick + 0.5)
  let b = floor(t_fall / tick + 0.5)
  if vecmax(v(ck250)[a, b]) gt low_level or vecmax(v(rx_rst_n)[a, b]) gt low_level
    let ok = 0
  end

  * ---- ck250's first rise ----
  * In the first 1.5 ns, or the next if ck250 stays low through the first, so
  * that no window holds the fall 2 ns after the rise
  let span = floor(1.5n / tick)
  let t_start = t_fall + 3n
  let a = b
  let level = v(ck250)[a, a + span] gt half
  if vecmax(level) eq 0
    let a = b + span
    let level = v(ck250)[a, a + span] gt half
  end
  let crossings = floor(mean(abs(level[1, span] - level[0, span - 1])) * span + 0.5)
  if level[0] eq 0 and level[span] eq 1 and crossings eq 1
    let t_start = time[a] + tick * mean(level eq 0) * (span + 1)
  end
  if t_start ge t_fall + 3n
    let ok = 0
  end
  if t_start - t_fall gt start_worst
    let start_worst = t_start - t_fall
  end

  * ---- four whole periods ----
  let c = floor((t_start + 15n) / tick + 0.5)
  let level = v(ck250)[b, c] gt half
  let count = c - b
  let crossings = floor(mean(abs(level[1, count] - level[0, count - 1])) * count + 0.5)
  if crossings ne 8
    let ok = 0
  end

  * ---- des16's write side released on ck250's second or third rise ----
  let c = floor((t_start + 4n) / tick + 0.5)
  if vecmax(v(rx_rst_n)[b, c]) gt low_level
    let ok = 0
  end
  let c = floor((t_start + 9n) / tick + 0.5)
  let d = floor((edge_w + wperiod) / tick + 0.5)
  if vecmin(v(rx_rst_n)[c, d]) lt high_level
    let ok = 0
  end
  let seen = 3
  let c = floor((t_start + 5n) / tick + 0.5)
  if v(rx_rst_n)[c] gt high_level
    let seen = 2
  end
  if seen gt release_edge
    let release_edge = seen
  end

  * ---- rclk edge taken first, from the /2 divider's first rise ----
  let c = floor(t_start / tick + 0.5)
  let count = c - b
  let level = v(xdut.div2)[b, c] gt half
  let crossings = floor(mean(abs(level[1, count] - level[0, count - 1])) * count + 0.5)
  let first_edge = 0
  if level[0] eq 1 or level[count] eq 0 or crossings ne 1
    let ok = 0
  else
    let t_div2 = time[b] + tick * mean(level eq 0) * (count + 1)
    let first_edge = floor((t_div2 - first) / period)
  end

  * ---- two words at the RX flops ----
  let k = 1
  while k le 2
    let index = floor((t_start + (4 * k + 7.5) * period) / tick + 0.5)
    let sample = vector(4)
    let sample[0] = v(w0)[index]
    let sample[1] = v(w1)[index]
    let sample[2] = v(w2)[index]
    let sample[3] = v(w3)[index]
    let j = 0
    while j < 4
      let sent = bit[first_edge + 4 * k - 2 + j]
      let got = sample[j] gt half
      let unsure = (sample[j] gt low_level) and (sample[j] lt high_level)
      let wrong = (got ne sent) or unsure or (first_edge eq 0)
      let errors = errors + wrong
      let bits = bits + 1
      if wrong
        let ok = 0
      end
      let j = j + 1
    end
    let k = k + 1
  end

  let failures = failures + (ok eq 0)
  let r = r + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let start_ps = start_worst * 1e12
echo "failures = $&failures"
echo "releases = $&releases"
echo "errors = $&errors"
echo "bits = $&bits"
echo "start_ps = $&start_ps"
echo "rx_release_edge = $&release_edge"

.endc

.end
