ser4 block testbench: the lane's TX front end on PRBS7
* ==============================================================================
* ser4_tb.sp          ser4 with the logic's last TX flops
* ==============================================================================

* ---- bench clock phases (the lane deck uses the same) ----
* Each clock source is a 0 to vdd pulse behind 50 ohm with 60 ps edges, and
* starts its first rising edge at its delay. A serial bit starts on every ck1g
* rising edge at the source, and bit 0 (d0 of the first word) starts on the one
* at first_bit. Word k is launched by the flops on the ck250 rising edge at
* ck250_delay + 4k ns, and the word sources change on the ck250 falling edge
* before it, at word_delay + 4(k-1) ns.
.param bit_period  = 1n
.param ck1g_delay  = 1.0n
.param ck500_delay = 2.1n
.param ck250_delay = 1.5n
.param word_delay  = 3.5n
.param first_bit   = 7.0n
.param edge        = 60p
.csparam first_bit = {first_bit}
.csparam bit_period = {bit_period}
.csparam ck250_delay = {ck250_delay}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies ----
Vlane  vddl 0 {vdd}
Vlogic vddg 0 {vdd}

* ---- bench clocks through clkbuf ----
Vck1g  ck1g_src  0 pulse(0 {vdd} {ck1g_delay}  {edge} {edge} {bit_period/2-edge}   {bit_period})
Vck500 ck500_src 0 pulse(0 {vdd} {ck500_delay} {edge} {edge} {bit_period-edge}     {2*bit_period})
Vck250 ck250_src 0 pulse(0 {vdd} {ck250_delay} {edge} {edge} {2*bit_period-edge}   {4*bit_period})
Rck1g  ck1g_src  ck1g_in  50
Rck500 ck500_src ck500_in 50
Rck250 ck250_src ck250_in 50
Xcb1g  ck1g_in  ck1g  vddl 0 clkbuf
Xcb500 ck500_in ck500 vddl 0 clkbuf
Xcb250 ck250_in ck250 vddl 0 clkbuf

* ---- PRBS7 words, four bits a word, d0 sent first ----
Vw0 w0_src 0 pwl(0 {0} 11500p {0} 11560p {vdd} 15500p {vdd}
+ 15560p {0} 19500p {0} 19560p {vdd} 27500p {vdd}
+ 27560p {0} 35500p {0} 35560p {vdd} 47500p {vdd}
+ 47560p {0})
Vw1 w1_src 0 pwl(0 {0} 11500p {0} 11560p {vdd} 15500p {vdd}
+ 15560p {0} 23500p {0} 23560p {vdd} 27500p {vdd}
+ 27560p {0} 35500p {0} 35560p {vdd} 43500p {vdd}
+ 43560p {0} 47500p {0} 47560p {vdd})
Vw2 w2_src 0 pwl(0 {0} 3500p {0} 3560p {vdd} 7500p {vdd}
+ 7560p {0} 15500p {0} 15560p {vdd} 19500p {vdd}
+ 19560p {0} 23500p {0} 23560p {vdd} 35500p {vdd}
+ 35560p {0} 39500p {0} 39560p {vdd})
Vw3 w3_src 0 pwl(0 {0} 23500p {0} 23560p {vdd} 27500p {vdd}
+ 27560p {0} 47500p {0} 47560p {vdd})
Rw0 w0_src w0 50
Rw1 w1_src w1 50
Rw2 w2_src w2 50
Rw3 w3_src w3 50

* ---- the logic's last TX flops ----
Xtx0 ck250 w0 0 0 vddg vddg txd0 sky130_fd_sc_hd__dfxtp_1
Xtx1 ck250 w1 0 0 vddg vddg txd1 sky130_fd_sc_hd__dfxtp_1
Xtx2 ck250 w2 0 0 vddg vddg txd2 sky130_fd_sc_hd__dfxtp_1
Xtx3 ck250 w3 0 0 vddg vddg txd3 sky130_fd_sc_hd__dfxtp_1

* ---- serialiser and its load ----
Xser txd0 txd1 txd2 txd3 ck250 ck500 q vddl 0 ser4
Xenc q ck1g m vddl 0 menc
Xdrv m pad vddl 0 txdrv
* near pad, bump and line, lumped
Cpad pad 0 800f

* ---- clock routes, 100 um of met1 each ----
Cwck1g  ck1g  0 10f
Cwck500 ck500 0 10f
Cwck250 ck250 0 10f

* linearize takes the 2 ps print step as its grid. A 10 ps cap on ngspice's step reads the
* figures within 2 ps of a 5 ps cap in about 60 % of the run time.
.tran 2p 56n 0 10p

.control
run
linearize v(q) v(ck1g) v(vddl) v(txd0) v(txd1) v(txd2) v(txd3) v(xser.ck4)
let vd = mean(v(vddl))
let dt = time[1] - time[0]
let nbits = 48

compose expect values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
+ 1 1 1 0 1 0 1 0

* ---- bit 0 starts at ck1g's rising edge at menc ----
let bit0_start = -1
let rises = first_bit/bit_period
meas tran bit0_start when v(ck1g)=$&vd/2 rise=$&rises
if bit0_start lt 0
  echo "ERROR: ck1g never reached the edge that starts bit 0"
  quit 1
end
let t0 = bit0_start

* ---- q where menc samples it ----
* menc takes NOT d on ck1g's falling edge half a bit early and d on the rising
* edge, so a bit read wrong at either counts as an error
let errors = 0
let j = 0
while j lt nbits
  let fall_index = floor((t0 + (j - 0.5)*bit_period - time[0])/dt + 0.5)
  let rise_index = floor((t0 + j*bit_period - time[0])/dt + 0.5)
  let at_fall = v(q)[fall_index] gt vd/2
  let at_rise = v(q)[rise_index] gt vd/2
  let wrong = abs(at_fall - expect[j]) + abs(at_rise - expect[j])
  let errors = errors + (wrong gt 0)
  let j = j + 1
end

* ---- time q holds each bit ----
* Within a 1 ns window centred between menc's two sampling edges, the time q
* sits within 10 % of the rail its bit calls for.
let high = v(q) gt 0.9*vd
let low = v(q) lt 0.1*vd
let shortest = bit_period
let j = 0
while j lt nbits
  let right = expect[j]*high + (1 - expect[j])*low
  let first = floor((t0 + (j - 0.75)*bit_period - time[0])/dt + 0.5)
  let last = first + floor(bit_period/dt + 0.5) - 1
  let held = mean(right[first,last])*bit_period
  if held lt shortest
    let shortest = held
  end
  let j = j + 1
end

* ---- hand-off from the kit flops ----
* Word k leaves the kit flops after the ck250 rising edge at ck250_delay + 4k ns
* and ser4's capture latches close on ck4's falling edge 2 ns later. An edge
* time is the window's start plus the samples spent on the old side. Setup is
* capture minus the word's last change and hold is the next word's first change
* minus capture, the worst over 11 words and four bits.
let half = vd/2
let span = floor(1.5n/dt + 0.5)
let setup = 1
let hold = 1
let changes = 0
let later_changes = 0
let glitches = 0
let missing = 0
let k = 1
while k le 11
  let launch = ck250_delay + 4*k*bit_period
  let close_from = floor((launch + 2n - time[0])/dt + 0.5)
  let clock = v(xser.ck4)[close_from,close_from + floor(1n/dt + 0.5)]
  let closed = length(clock) - 1
  if clock[0] lt half or clock[closed] gt half
    let missing = missing + 1
  end
  let capture = time[close_from] + dt*mean(clock gt half)*(closed + 1)

  let w = 0
  while w < 2
    let from = floor((launch + w*4n - time[0])/dt + 0.5)
    let j = 0
    while j < 4
      if j eq 0
        let data = v(txd0)[from,from + span]
      end
      if j eq 1
        let data = v(txd1)[from,from + span]
      end
      if j eq 2
        let data = v(txd2)[from,from + span]
      end
      if j eq 3
        let data = v(txd3)[from,from + span]
      end
      let before = data[0] gt half
      let after = data[span] gt half
      if before ne after
        let change = time[from] + dt*mean((data gt half) eq before)*(span + 1)
        if w eq 0
          let setup = min(setup, capture - change)
          let changes = changes + 1
        else
          let hold = min(hold, change - capture)
          let later_changes = later_changes + 1
        end
      else
        if vecmax(data) gt half and vecmin(data) lt half
          let glitches = glitches + 1
        end
      end
      let j = j + 1
    end
    let w = w + 1
  end
  let k = k + 1
end
if missing gt 0 or changes lt 8 or later_changes lt 8 or glitches gt 0
  echo "ERROR: $&missing capture edges missing, $&changes and $&later_changes word changes, $&glitches glitches at the kit flops"
  quit 1
end

let setup_ps = setup*1e12
let hold_ps = hold*1e12
let q_valid_ps = shortest*1e12
let bits = nbits
print q_valid_ps errors bits setup_ps hold_ps
.endc
.end
