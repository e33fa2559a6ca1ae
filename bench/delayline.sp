delayline: decoder delay line over its 32 codes
* ==============================================================================
* delayline.sp        delay-line tau against code
* ==============================================================================
*
* tau runs from m at the flops' clock pins to md at their D pins, 50 % to 50 %. md is the
* complement of m, so a rising m edge ends at a falling md edge.

.param tw    = 4n         $ one window per code
.param tcode = 20n        $ code-16 history section ahead of the sweep
.param tedge = 60p
.csparam tw = {tw}
.csparam tcode = {tcode}

* ---- stand-in for rxbuf's output stage ----
.subckt bench_inv a y VDD VSS wn=1 wp=2
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv

* ---- supply ----
Vdd VDD 0 {vdd}

* ---- m: 50 ohm source and an inverter pair like rxbuf's output stage ----
* history section at code 16: a rise after a long low, then 1000, 500, 500, 1000, 1000 ps pulses
Vsrc src 0 pwl(0 0
+ 4n 0      {4n+tedge} {vdd}
+ 5n {vdd}  {5n+tedge} 0
+ 5.5n 0    {5.5n+tedge} {vdd}
+ 6n {vdd}  {6n+tedge} 0
+ 7n 0      {7n+tedge} {vdd}
+ 8n {vdd}  {8n+tedge} 0)
* sweep section: in every window one 1000 ps high pulse after the line has settled
Vswp swp src pulse(0 {vdd} {tcode+0.4n} {tedge} {tedge} {1n-tedge} {tw})
Rsrc swp drv 50
Xdrv1 drv  drvb VDD 0 bench_inv wn=1 wp=2
Xdrv2 drvb m    VDD 0 bench_inv wn=3 wp=6

* ---- code: binary count, one code per window, held at 16 before the sweep ----
Vc0 c0s 0 pulse(0 {vdd} {tcode+tw}  {tedge} {tedge} {tw-tedge}  {2*tw})
Vc1 c1s 0 pulse(0 {vdd} {tcode+2*tw} {tedge} {tedge} {2*tw-tedge} {4*tw})
Vc2 c2s 0 pulse(0 {vdd} {tcode+4*tw} {tedge} {tedge} {4*tw-tedge} {8*tw})
Vc3 c3s 0 pulse(0 {vdd} {tcode+8*tw} {tedge} {tedge} {8*tw-tedge} {16*tw})
Vc4 c4s 0 pulse({vdd} 0 {tcode}      {tedge} {tedge} {16*tw-tedge} {32*tw})
Rc0 c0s c0 50
Rc1 c1s c1 50
Rc2 c2s c2 50
Rc3 c3s c3 50
Rc4 c4s c4 50
Vcal cal 0 0

* ---- decoder, outputs loaded as des4 loads them (about 15 fF on q and rclk) ----
Xdut m c0 c1 c2 c3 c4 cal q rclk ringdiv VDD 0 decoder
Cq    q       0 15f
Crclk rclk    0 15f
Cdiv  ringdiv 0 5f

.tran 50p {tcode+32*tw}

.control
set noaskquit
run
let vh = v(vdd)[0]/2
let swing = vecmax(v(m)) - vecmin(v(m))
if swing < 0.8*v(vdd)[0]
  echo "ERROR: m does not swing"
  quit 1
end

* ---- code-16 history ----
let t0 = 3.9e-9
let tm = -1
let td = -1
meas tran tm when v(m)=$&vh rise=1 td=$&t0
meas tran td when v(xdut.md)=$&vh fall=1 td=$&t0
if tm < 0 or td < 0
  echo "ERROR: no md edge after the first m edge"
  quit 1
end
let rise_first = td - tm
let edges = vector(5)
let delay = vector(5)
let k = 0
while k < 5
  let tm = -1
  let td = -1
  let n = floor(k/2) + 1
  if k % 2 = 0
    meas tran tm when v(m)=$&vh fall=$&n td=$&t0
    meas tran td when v(xdut.md)=$&vh rise=$&n td=$&t0
  else
    let n = n + 1
    meas tran tm when v(m)=$&vh rise=$&n td=$&t0
    meas tran td when v(xdut.md)=$&vh fall=$&n td=$&t0
  end
  if tm < 0 or td < 0
    echo "ERROR: history edge $&k not found"
    quit 1
  end
  let delay[k] = (td - tm)*1e12
  let k = k + 1
end
* edges in order: fall after 1000 ps high, rise after 500 ps low, fall after 500 ps high,
* rise after 1000 ps low, fall after 1000 ps high
let fall1000 = (delay[0] + delay[4])/2
let rise500  = delay[1]
let fall500  = delay[2]
let rise1000 = delay[3]

* ---- sweep ----
let tau = vector(32)
let taur = vector(32)
let tauf = vector(32)
let k = 0
while k < 32
  let t0 = tcode + k*tw
  let tmr = -1
  let tdr = -1
  let tmf = -1
  let tdf = -1
  meas tran tmr when v(m)=$&vh rise=1 td=$&t0
  meas tran tdr when v(xdut.md)=$&vh fall=1 td=$&t0
  meas tran tmf when v(m)=$&vh fall=1 td=$&t0
  meas tran tdf when v(xdut.md)=$&vh rise=1 td=$&t0
  if tmr < 0 or tdr < 0 or tmf < 0 or tdf < 0
    echo "ERROR: missing edge at code $&k"
    quit 1
  end
  if tdr > t0 + tw or tdf > t0 + tw or tdr < tmr or tdf < tmf
    echo "ERROR: md edge outside its window at code $&k"
    quit 1
  end
  let taur[k] = (tdr - tmr)*1e12
  let tauf[k] = (tdf - tmf)*1e12
  let tau[k] = (taur[k] + tauf[k])/2
  let k = k + 1
end

let k = 0
while k < 32
  let value = tau[k]
  if k < 10
    echo "tau_c0$&k = $&value"
  else
    echo "tau_c$&k = $&value"
  end
  let k = k + 1
end
let step = vector(31)
let k = 0
while k < 31
  let step[k] = tau[k+1] - tau[k]
  let k = k + 1
end
let min_ps = tau[0]
let max_ps = tau[31]
let step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let tau_rise_c16 = taur[16]
let tau_fall_c16 = tauf[16]
echo "min_ps = $&min_ps"
echo "max_ps = $&max_ps"
echo "step_ps = $&step_ps"
echo "min_step_ps = $&min_step_ps"
echo "tau_rise_c16 = $&tau_rise_c16"
echo "tau_fall_c16 = $&tau_fall_c16"
echo "tau_rise_500_c16 = $&rise500"
echo "tau_rise_1000_c16 = $&rise1000"
echo "tau_fall_500_c16 = $&fall500"
echo "tau_fall_1000_c16 = $&fall1000"
.endc
.end
