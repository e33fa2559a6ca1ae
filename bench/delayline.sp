delayline: decoder delay line over its 32 codes, and data delays near 750 ps
* ==============================================================================
* delayline.sp        delay-line tau against code, and line distortion
* ==============================================================================
*
* tau runs from m at the flops' clock pins to md at their D pins, 50 % to 50 %. md is the
* complement of m, so a rising m edge ends at a falling md edge.

.param tw    = 3.4n       $ one window per code, 0.5 ns beyond the slowest md edge (ss 105 C)
.param tedge = 60p
.csparam tw      = {tw}
.csparam tedge   = {tedge}
.csparam vsupply = {vdd}

* Ring half-period less tau at the code nearest 750 ps, ring_minus_tau_ps of decoder_tb at tt
* (schematic, ring branch a quarter stronger than the data branch, code 22: 3.28 ps).
.param offset = 3.3p
.csparam offset = {offset}

* ---- stand-in for rxbuf's output stage ----
.subckt bench_inv a y VDD VSS wn=1 wp=2
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv

* ---- supply ----
Vdd VDD 0 {vdd}

* ---- m: 50 ohm source and an inverter pair like rxbuf's output stage ----
* Every waveform below is written by the control block.
Vsrc src 0 pwl(0 0 1n 0)
Rsrc src drv 50
Xdrv1 drv  drvb VDD 0 bench_inv wn=1 wp=2
Xdrv2 drvb m    VDD 0 bench_inv wn=3 wp=6

* ---- code and cal ----
Vc0 c0s 0 pwl(0 0 1n 0)
Vc1 c1s 0 pwl(0 0 1n 0)
Vc2 c2s 0 pwl(0 0 1n 0)
Vc3 c3s 0 pwl(0 0 1n 0)
Vc4 c4s 0 pwl(0 0 1n 0)
Rc0 c0s c0 50
Rc1 c1s c1 50
Rc2 c2s c2 50
Rc3 c3s c3 50
Rc4 c4s c4 50
Vcal cals 0 pwl(0 0 1n 0)
Rcal cals cal 50

* ---- decoder, outputs loaded as des4 loads them (about 15 fF on q and rclk) ----
Xdut m c0 c1 c2 c3 c4 cal q rclk ringdiv VDD 0 decoder
Cq    q       0 15f
Crclk rclk    0 15f
Cdiv  ringdiv 0 5f

* KLU gives the same waveforms as the default sparse solver in about 0.8 of the time
.options klu

* Each operating point starts from source stepping, which took a fifth of gmin stepping's
* iterations. The SR latch starts cleared, as every later window finds it after the last
* window's falling edge. Left free, it landed set, cleared or midway by sample, and code 0's tau
* moved with it.
.options noopiter gminsteps=0
.ic v(xdut.qs)=0

.control
set noaskquit
let vh = vsupply/2

* ==============================================================================
* sweep: one 1000 ps high pulse in every window, code k in window k
* ==============================================================================
let nw = 32
let wave = vector(8*nw + 2)
let k = 0
while k < nw
  let t0 = k*tw
  let wave[8*k]   = t0 + 0.4n
  let wave[8*k+1] = 0
  let wave[8*k+2] = t0 + 0.4n + tedge
  let wave[8*k+3] = vsupply
  let wave[8*k+4] = t0 + 1.4n
  let wave[8*k+5] = vsupply
  let wave[8*k+6] = t0 + 1.4n + tedge
  let wave[8*k+7] = 0
  let k = k + 1
end
let wave[8*nw]   = nw*tw + 1n
let wave[8*nw+1] = 0
alter @vsrc[pwl] = wave

* code bits step at the start of a window and hold through it
let cw0 = vector(4*nw)
let cw1 = vector(4*nw)
let cw2 = vector(4*nw)
let cw3 = vector(4*nw)
let cw4 = vector(4*nw)
let k = 0
while k < nw
  let t0 = k*tw
  let prev = (k gt 0)*(k - 1)
  let n = 4*k
  let cw0[n] = t0
  let cw1[n] = t0
  let cw2[n] = t0
  let cw3[n] = t0
  let cw4[n] = t0
  let cw0[n+1] = vsupply*(floor(prev/1) % 2)
  let cw1[n+1] = vsupply*(floor(prev/2) % 2)
  let cw2[n+1] = vsupply*(floor(prev/4) % 2)
  let cw3[n+1] = vsupply*(floor(prev/8) % 2)
  let cw4[n+1] = vsupply*(floor(prev/16) % 2)
  let cw0[n+2] = t0 + tedge
  let cw1[n+2] = t0 + tedge
  let cw2[n+2] = t0 + tedge
  let cw3[n+2] = t0 + tedge
  let cw4[n+2] = t0 + tedge
  let cw0[n+3] = vsupply*(floor(k/1) % 2)
  let cw1[n+3] = vsupply*(floor(k/2) % 2)
  let cw2[n+3] = vsupply*(floor(k/4) % 2)
  let cw3[n+3] = vsupply*(floor(k/8) % 2)
  let cw4[n+3] = vsupply*(floor(k/16) % 2)
  let k = k + 1
end
alter @vc0[pwl] = cw0
alter @vc1[pwl] = cw1
alter @vc2[pwl] = cw2
alter @vc3[pwl] = cw3
alter @vc4[pwl] = cw4
let tstop = nw*tw
* Only m and md are read. Keeping every node of the extraction cost about 6 % of the run.
save v(m) v(xdut.md)
* The fourth argument alone caps ngspice's step, at 40 ps here and 20 ps for the classes
* below. The print step does not bear on the time points once a cap is given.
tran 10p $&tstop 0 40p

let swing = vecmax(v(m)) - vecmin(v(m))
if swing < 0.8*vsupply
  echo "delayline error: m does not swing"
  quit 1
end

let tau = vector(nw)
let k = 0
while k < nw
  let t0 = k*tw
  let t1 = t0 + tw
  let tmr = -1
  let tdr = -1
  let tmf = -1
  let tdf = -1
  meas tran tmr when v(m)=$&vh rise=1 td=$&t0
  meas tran tdr when v(xdut.md)=$&vh fall=1 td=$&t0
  meas tran tmf when v(m)=$&vh fall=1 td=$&t0
  meas tran tdf when v(xdut.md)=$&vh rise=1 td=$&t0
  if tmr < 0 or tdr < 0 or tmf < 0 or tdf < 0
    echo "delayline error: missing edge at code $&k"
    quit 1
  end
  if tdr > t1 or tdf > t1 or tdr < tmr or tdf < tmf or tdf < tdr
    echo "delayline error: md edge outside its window at code $&k"
    quit 1
  end
  let tau[k] = (tdr - tmr + tdf - tmf)/2
  let k = k + 1
end

let step = vector(nw - 1)
let best = 0
let k = 0
while k < nw
  let value = tau[k]*1e12
  if k < 10
    echo "tau_c0$&k = $&value"
  else
    echo "tau_c$&k = $&value"
  end
  if k < nw - 1
    let step[k] = (tau[k+1] - tau[k])*1e12
  end
  if abs(tau[k] - 750p) < abs(tau[best] - 750p)
    let best = k
  end
  let k = k + 1
end
let min_ps = tau[0]*1e12
let max_ps = tau[nw-1]*1e12
let step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let tau_750_ps = tau[best]*1e12
echo "min_ps = $&min_ps"
echo "max_ps = $&max_ps"
echo "step_ps = $&step_ps"
echo "min_step_ps = $&min_step_ps"
echo "code_750 = $&best"
echo "tau_750_ps = $&tau_750_ps"
set code750 = "$&best"
set tau750 = "$&tau_750_ps"
setplot const

* ==============================================================================
* data and ring at the code nearest 750 ps
* ==============================================================================
* m rises at 0.5 ns from the operating point's long low, then follows pulses of 1000 and
* 500 ps in both polarities and every order, and rests low. cal rises at 11.8 ns, 0.5 ns after
* the last md edge, the ring closes once the line has settled, and four ring periods are timed
* from 15.8 ns on md.
let code = $code750
let cw0 = vector(4)
let cw0[0] = 0
let cw0[2] = 1n
let cw1 = cw0
let cw2 = cw0
let cw3 = cw0
let cw4 = cw0
let cw0[1] = vsupply*(floor(code/1) % 2)
let cw1[1] = vsupply*(floor(code/2) % 2)
let cw2[1] = vsupply*(floor(code/4) % 2)
let cw3[1] = vsupply*(floor(code/8) % 2)
let cw4[1] = vsupply*(floor(code/16) % 2)
let cw0[3] = cw0[1]
let cw1[3] = cw1[1]
let cw2[3] = cw2[1]
let cw3[3] = cw3[1]
let cw4[3] = cw4[1]
alter @vc0[pwl] = cw0
alter @vc1[pwl] = cw1
alter @vc2[pwl] = cw2
alter @vc3[pwl] = cw3
alter @vc4[pwl] = cw4

let te = vector(14)
let te[0]  = 0.5n
let te[1]  = 1.5n
let te[2]  = 2.5n
let te[3]  = 3.0n
let te[4]  = 3.5n
let te[5]  = 4.0n
let te[6]  = 5.0n
let te[7]  = 6.0n
let te[8]  = 6.5n
let te[9]  = 7.5n
let te[10] = 8.0n
let te[11] = 8.5n
let te[12] = 9.5n
let te[13] = 10.5n
let nedge = length(te)
let wave = vector(4*nedge + 2)
let k = 0
while k < nedge
  let before = k % 2
  let wave[4*k]   = te[k]
  let wave[4*k+1] = before*vsupply
  let wave[4*k+2] = te[k] + tedge
  let wave[4*k+3] = (1 - before)*vsupply
  let k = k + 1
end
let wave[4*nedge]   = 40n
let wave[4*nedge+1] = 0
alter @vsrc[pwl] = wave

let tcal = 11.8n
let tring = 15.8n
let cw = vector(6)
let cw[0] = 0
let cw[1] = 0
let cw[2] = tcal
let cw[3] = 0
let cw[4] = tcal + tedge
let cw[5] = vsupply
alter @vcal[pwl] = cw

* The ring runs steady from its first whole period after cal: on the extraction at tt -40 C
* its periods agree within 0.6 ps, and four give the half-period of eight within 0.1 ps. The
* fifth rise comes at most ten half-periods after tring, and the run ends 0.6 ns after ten
* half-periods of tau, which holds a ring 60 ps a half-period slower than tau.
let tstop = tring + 0.6n + 10*$tau750*1e-12
tran 5p $&tstop 0 20p

* ---- every data edge paired with its own md edge ----
* md must cross exactly once for every m edge before the calibration, in the opposite sense,
* and within 1000 ps of it.
let tlo = 0
let nmd = 0
let more = 1
while more > 0
  let tx = -1
  let n = nmd + 1
  meas tran tx when v(xdut.md)=$&vh cross=$&n td=$&tlo
  if tx > 0 and tx < tcal
    let nmd = nmd + 1
  else
    let more = 0
  end
end
if nmd ne nedge
  echo "delayline error: md crosses $&nmd times against $&nedge edges of m"
  quit 1
end

let delay = vector(nedge)
let k = 0
while k < nedge
  let n = k + 1
  let tm = -1
  let td = -1
  let vafter = -99
  meas tran tm when v(m)=$&vh cross=$&n td=$&tlo
  meas tran td when v(xdut.md)=$&vh cross=$&n td=$&tlo
  if tm < 0 or td < 0 or abs(tm - te[k] - tedge/2) > 200p
    echo "delayline error: edge $&k of m or md not found"
    quit 1
  end
  if td < tm or td > tm + 1n
    echo "delayline error: md edge $&k lies outside 0 to 1000 ps after its m edge"
    quit 1
  end
  let tafter = td + 50p
  meas tran vafter find v(xdut.md) at=$&tafter
  if vafter < -90 or (vafter > vh) ne (k % 2)
    echo "delayline error: md edge $&k has the sense of m"
    quit 1
  end
  let delay[k] = td - tm
  let k = k + 1
end

* ---- ring half-period ----
let r1 = -1
let r5 = -1
meas tran r1 when v(xdut.md)=$&vh rise=1 td=$&tring
meas tran r5 when v(xdut.md)=$&vh rise=5 td=$&tring
if r1 < 0 or r5 < 0
  echo "delayline error: the ring does not run four periods after calibration"
  quit 1
end
let ring_half = (r5 - r1)/8
let tau750 = $tau750*1e-12
if ring_half < 0.5*tau750 or ring_half > 1.5*tau750
  echo "delayline error: ring half-period far from tau at code $code750"
  quit 1
end

* ---- classes, each figure the edge farthest from the ring's target ----
* edge k is a rise of m when k is even. It follows a pulse of te[k] - te[k-1].
let target = ring_half - offset
let worst = vector(4)*0 - 1
let far = vector(4)*0 - 1
let count = vector(4)*0
let k = 1
while k < nedge
  let pulse = te[k] - te[k-1]
  let class = 2*(k % 2) + (pulse gt 750p)
  let dev = abs(delay[k] - target)
  if dev > far[class]
    let far[class] = dev
    let worst[class] = delay[k]
  end
  let count[class] = count[class] + 1
  let k = k + 1
end
if vecmin(count) < 2
  echo "delayline error: a class of data edges has fewer than two edges"
  quit 1
end

let ring_half_ps     = ring_half*1e12
let tau_rise_500_ps  = worst[0]*1e12
let tau_rise_1000_ps = worst[1]*1e12
let tau_fall_500_ps  = worst[2]*1e12
let tau_fall_1000_ps = worst[3]*1e12
let distortion_ps    = vecmax(far)*1e12
echo "ring_half_ps = $&ring_half_ps"
echo "tau_rise_500_ps = $&tau_rise_500_ps"
echo "tau_rise_1000_ps = $&tau_rise_1000_ps"
echo "tau_fall_500_ps = $&tau_fall_500_ps"
echo "tau_fall_1000_ps = $&tau_fall_1000_ps"
echo "distortion_ps = $&distortion_ps"
.endc
.end
