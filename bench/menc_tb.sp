menc block testbench: runts, symbol widths and PRBS7
* ==============================================================================
* menc_tb.sp          menc on 0,1,1 and 1,0,0 then PRBS7
* ==============================================================================

.param edge = 60p

* ---- supplies ----
Vlane vddl 0 {vdd}
Vdrv  vddd 0 {vdd}

* ---- ck1g through clkbuf ----
* Bit 0 starts on ck1g's second rising edge (2 ns at the source).
Vck1g ck1g_src 0 pulse(0 {vdd} 1.0n {edge} {edge} {0.5n-edge} 1n)
Rck1g ck1g_src ck1g_in 50
Xcb1g ck1g_in ck1g vddl 0 clkbuf
Cwck1g ck1g 0 10f

* ---- serial data, as ser4 presents it ----
* 0,1,1,1,0,0 then 40 bits of PRBS7. Each bit is held from a quarter bit after
* one ck1g rising edge to a quarter bit after the next, as q is in the lane.
Vd d_src 0 pwl(0 {0} 2330p {0} 2390p {vdd} 5330p {vdd}
+ 5390p {0} 13330p {0} 13390p {vdd} 14330p {vdd}
+ 14390p {0} 19330p {0} 19390p {vdd} 21330p {vdd}
+ 21390p {0} 25330p {0} 25390p {vdd} 26330p {vdd}
+ 26390p {0} 27330p {0} 27390p {vdd} 28330p {vdd}
+ 28390p {0} 31330p {0} 31390p {vdd} 35330p {vdd}
+ 35390p {0} 37330p {0} 37390p {vdd} 38330p {vdd}
+ 38390p {0} 41330p {0} 41390p {vdd} 42330p {vdd}
+ 42390p {0} 43330p {0} 43390p {vdd} 45330p {vdd}
+ 45390p {0})
Rd d_src d 50

* ---- encoder, loaded by txdrv ----
Xenc d ck1g m vddl 0 menc
Xdrv m pad vddd 0 txdrv
* near pad, bump and line, lumped
Cpad pad 0 800f

* linearize takes the 1 ps print step as its grid. The 10 ps cap on ngspice's step sets the
* run time, and reads the figures within 1 ps of a 2 ps cap.
.tran 1p 49n 0 10p

.control
run
linearize v(m) v(ck1g) v(vddl)
let vd = mean(v(vddl))
let dt = time[1] - time[0]
let nbits = 46
compose symbols values 1 0 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1 0 1 0 1 0 1 0 1 0 0 1 0
+ 1 1 0 1 0 1 0 1 0 0 1 1 0 0 1 1 0 1 0 1 0 0 1 0 1 0 1 0 1 1 0 1 0 0 1 1 0 1 0 1 0 0 1 1 0 0 1 0 1 1
+ 0 1 0

* ---- bit 0 starts at ck1g's second rising edge at menc ----
let bit0_start = -1
meas tran bit0_start when v(ck1g)=$&vd/2 rise=2
if bit0_start lt 0
  echo "ERROR: ck1g never reached the edge that starts bit 0"
  quit 1
end
let t0 = bit0_start
let high = v(m) gt vd/2

* ---- runts where m must hold ----
* From 200 ps before the ck1g edge to 450 ps after it, m must stay within 10 %
* of its rail. Bits 0,1 of 0,1,1 hold m low there and bits 3,4 of 1,0,0 hold it
* high.
let window = floor(650p/dt + 0.5)
let first = floor((t0 + 1n - 200p - time[0])/dt + 0.5)
let moved = v(m) gt 0.1*vd
let glitch_011_ps = mean(moved[first,first + window - 1])*650
let first = floor((t0 + 4n - 200p - time[0])/dt + 0.5)
let moved = v(m) lt 0.9*vd
let glitch_100_ps = mean(moved[first,first + window - 1])*650

* ---- edge times and symbol widths ----
* An edge is looked for in the 300 ps after the ck1g edge that makes it. The
* time m spends on its old side of vdd/2 there gives the crossing.
let span = floor(300p/dt + 0.5)
let symbol_error = 0
let last_edge = -1
let last_time = 0
let b = 1
while b lt 2*nbits
  if symbols[b] ne symbols[b - 1]
    let first = floor((t0 + b*500p - time[0])/dt + 0.5)
    let old = abs(high[first,first + span - 1] - symbols[b])
    let crossing = t0 + b*500p + mean(old)*300p
    if last_edge ge 0
      let width_error = abs(crossing - last_time - (b - last_edge)*500p)
      let symbol_error = max(symbol_error, width_error)
    end
    let last_edge = b
    let last_time = crossing
  end
  let b = b + 1
end
let symbol_error_ps = symbol_error*1e12

* ---- bits read back from m ----
* Each symbol is read 400 ps after the ck1g edge that starts it.
let errors = 0
let j = 0
while j lt nbits
  let first_half = high[floor((t0 + j*1n + 400p - time[0])/dt + 0.5)]
  let second_half = high[floor((t0 + j*1n + 900p - time[0])/dt + 0.5)]
  let wrong = abs(first_half - symbols[2*j]) + abs(second_half - symbols[2*j + 1])
  let errors = errors + (wrong gt 0)
  let j = j + 1
end

let bits = nbits
print glitch_011_ps glitch_100_ps symbol_error_ps errors bits
.endc
.end
