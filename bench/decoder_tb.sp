decoder_tb: decoder on a Manchester PRBS7 stream, data and calibration modes
* ==============================================================================
* decoder_tb.sp       decoder errors, timing and ring period
* ==============================================================================

.param ring_max = 800p     $ longest ring half-period the schedule allows
.csparam ring_max = {ring_max}
.csparam vsupply  = {vdd}

* ---- stand-in for rxbuf's output stage ----
.subckt bench_inv a y VDD VSS wn=1 wp=2
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv

* ---- supply ----
Vdd VDD 0 {vdd}

* ---- m: 50 ohm source and rxbuf's two output inverters ----
* The PWL is written by the control block.
Vsrc src 0 pwl(0 0 1n 0)
Rsrc src drv 50
Xdrv1 drv  drvb VDD 0 bench_inv wn=1 wp=3.5
Xdrv2 drvb m    VDD 0 bench_inv wn=3 wp=10

* ---- code and cal ----
* The control block holds the code nearest 750 ps at this corner, found by its own search.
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

* ---- decoder ----
* q and rclk each see des4's inputs and 100 um of route, about 15 fF. ringdiv sees a
* synchroniser flop and its route, about 5 fF.
Xdut m c0 c1 c2 c3 c4 cal q rclk ringdiv VDD 0 decoder
Cq    q       0 15f
Crclk rclk    0 15f
Cdiv  ringdiv 0 5f

* KLU gives the same waveforms as the default sparse solver in less time. Each operating
* point starts from source stepping, because gmin stepping took seven times the iterations
* at tt on the extraction, and the deck finds six of them.
.options klu noopiter gminsteps=0

.control
set noaskquit

* ==============================================================================
* code nearest 750 ps at this corner
* ==============================================================================
* tau is the mean of the rising and falling delays around one 1000 ps pulse, as in the
* delayline bench. A bisection finds the first code whose tau reaches 750 ps (tau rises with
* the code), and the nearer of it and the code below is held for the rest of the run. Both
* of those codes were tried by the bisection, so their tau is kept from it and not run again.
let pulse = vector(10)
let pulse[0] = 0
let pulse[1] = 0
let pulse[2] = 0.4n
let pulse[3] = 0
let pulse[4] = 0.46n
let pulse[5] = vsupply
let pulse[6] = 1.4n
let pulse[7] = vsupply
let pulse[8] = 1.46n
let pulse[9] = 0
alter @vsrc[pwl] = pulse
let taus = vector(32)*0 - 1
let lo = -1
let hi = 32
* Only m and md are read in the search. The data run below adds its own waves.
save v(m) v(xdut.md)
while hi - lo > 1
  let trial = floor((lo + hi)/2)
  set trial = "$&trial"
  let code = $trial
  let cw0 = vector(4)
  let cw0[0] = 0
  let cw0[2] = 1n
  let cw1 = cw0
  let cw2 = cw0
  let cw3 = cw0
  let cw4 = cw0
  let cw0[1] = vsupply*(floor(code/1) % 2)
  let cw0[3] = cw0[1]
  let cw1[1] = vsupply*(floor(code/2) % 2)
  let cw1[3] = cw1[1]
  let cw2[1] = vsupply*(floor(code/4) % 2)
  let cw2[3] = cw2[1]
  let cw3[1] = vsupply*(floor(code/8) % 2)
  let cw3[3] = cw3[1]
  let cw4[1] = vsupply*(floor(code/16) % 2)
  let cw4[3] = cw4[1]
  alter @vc0[pwl] = cw0
  alter @vc1[pwl] = cw1
  alter @vc2[pwl] = cw2
  alter @vc3[pwl] = cw3
  alter @vc4[pwl] = cw4
  tran 5p 3.6n 0 20p
  let vh = vsupply/2
  let tmr = -1
  let tdr = -1
  let tmf = -1
  let tdf = -1
  meas tran tmr when v(m)=$&vh rise=1
  meas tran tdr when v(xdut.md)=$&vh fall=1
  meas tran tmf when v(m)=$&vh fall=1
  meas tran tdf when v(xdut.md)=$&vh rise=1
  if tmr < 0 or tdr < 0 or tmf < 0 or tdf < 0 or tdr < tmr or tdf < tmf or tdf < tdr
    echo "decoder_tb error: no clean delay at code $trial in the search"
    quit 1
  end
  let tau = (tdr - tmr + tdf - tmf)/2
  set tauv = "$&tau"
  setplot const
  let taus[$trial] = $tauv
  if taus[$trial] < 750p
    let lo = $trial
  else
    let hi = $trial
  end
end
set hi = "$&hi"
if $hi > 31
  set code = 31
else
  if $hi < 1
    set code = 0
  else
    let below = $hi - 1
    let tau_lo = taus[below]
    let tau_hi = taus[$hi]
    if tau_lo < 0 or tau_hi < 0
      echo "decoder_tb error: codes $hi and below not both tried in the search"
      quit 1
    end
    if abs(tau_lo - 750p) < abs(tau_hi - 750p)
      let c = $hi - 1
      set code = "$&c"
    else
      set code = $hi
    end
  end
end
setplot const
let code = $code
let cw0 = vector(4)
let cw0[0] = 0
let cw0[2] = 1n
let cw1 = cw0
let cw2 = cw0
let cw3 = cw0
let cw4 = cw0
let cw0[1] = vsupply*(floor(code/1) % 2)
let cw0[3] = cw0[1]
let cw1[1] = vsupply*(floor(code/2) % 2)
let cw1[3] = cw1[1]
let cw2[1] = vsupply*(floor(code/4) % 2)
let cw2[3] = cw2[1]
let cw3[1] = vsupply*(floor(code/8) % 2)
let cw3[3] = cw3[1]
let cw4[1] = vsupply*(floor(code/16) % 2)
let cw4[3] = cw4[1]
alter @vc0[pwl] = cw0
alter @vc1[pwl] = cw1
alter @vc2[pwl] = cw2
alter @vc3[pwl] = cw3
alter @vc4[pwl] = cw4

* ==============================================================================
* schedule: clean calibration, data, calibration raised during data
* ==============================================================================
let tbit   = 1n
let tsym   = 500p
let tedge  = 60p
let vh     = vsupply/2
let tcal1  = 0.5n
* Each calibration holds cal for the ring's closure, 32 half-periods and the divider's ripple.
* Drawn, the closure takes 2.7 ns at tt and ringdiv follows md by 1.5 ns through the five stages.
let tring  = 4.5n + 32*ring_max
let tstart = tcal1 + tring + 0.5n
let nlead  = 3
let ncmp   = 64
let nlive  = 40
let nbit   = nlead + ncmp + nlive
let tpin   = 50p

* ---- PRBS7, x^7 + x^6 + 1 ----
let bits = vector(nbit)
let lfsr = vector(7)*0 + 1
let k = 0
while k < nbit
  let bits[k] = lfsr[6]
  let fb = lfsr[6] + lfsr[5] - 2*lfsr[6]*lfsr[5]
  let lfsr[6] = lfsr[5]
  let lfsr[5] = lfsr[4]
  let lfsr[4] = lfsr[3]
  let lfsr[3] = lfsr[2]
  let lfsr[2] = lfsr[1]
  let lfsr[1] = lfsr[0]
  let lfsr[0] = fb
  let k = k + 1
end

* ---- line code, idle low before the first bit ----
let nsym = 2*nbit
let npts = 4*nsym + 4
let wave = vector(npts)*0
let prev = 0
let n = 2
let k = 0
while k < nsym
  let b = floor(k/2)
  if k % 2 = 0
    let level = 1 - bits[b]
  else
    let level = bits[b]
  end
  let tk = tstart + k*tsym
  let wave[n]   = tk - tedge/2
  let wave[n+1] = prev*vsupply
  let wave[n+2] = tk + tedge/2
  let wave[n+3] = level*vsupply
  let prev = level
  let n = n + 4
  let k = k + 1
end
let tend = tstart + nbit*tbit
let wave[npts-2] = tend + 1n
let wave[npts-1] = prev*vsupply
alter @vsrc[pwl] = wave

* ---- cal ----
* The second rise comes 20 ps before the rising mid-bit edge of the first 0,1 after the
* compare window. The line has then been low for a whole bit, and the mux switches while m
* moves.
let klive = -1
let k = nlead + ncmp
while k < nbit - 1
  if klive < 0 and bits[k-1] = 0 and bits[k] = 1
    let klive = k
  end
  let k = k + 1
end
if klive < 0
  echo "decoder_tb error: no 0,1 pair after the compare window"
  quit 1
end
let tcal2 = tstart + klive*tbit + tsym + tpin - 20p
let tstop = tcal2 + tring
if tstop > tend
  echo "decoder_tb error: the data ends before the live calibration does"
  quit 1
end
let cw = vector(14)
let cw[0]  = 0
let cw[1]  = 0
let cw[2]  = tcal1
let cw[3]  = 0
let cw[4]  = tcal1 + tedge
let cw[5]  = vsupply
let cw[6]  = tcal1 + tring
let cw[7]  = vsupply
let cw[8]  = tcal1 + tring + tedge
let cw[9]  = 0
let cw[10] = tcal2
let cw[11] = 0
let cw[12] = tcal2 + tedge
let cw[13] = vsupply
alter @vcal[pwl] = cw

* m and md stay saved from the search
save v(q) v(rclk) v(ringdiv) v(xdut.sel_r)
tran 5p $&tstop 0 20p

let swing = vecmax(v(m)) - vecmin(v(m))
if swing < 0.8*vsupply
  echo "decoder_tb error: m does not swing"
  quit 1
end

* ==============================================================================
* data: tau at every mid-bit edge, dq at every change of q
* ==============================================================================
let tqk  = vector(nlead + ncmp)*0 - 1
let dsum = 0
let dnum = 0
let rsum = 0
let rnum = 0
let fsum = 0
let fnum = 0
let k = nlead
while k < nlead + ncmp
  let tm = -1
  let tn = tstart + k*tbit + tsym - 150p
  meas tran tm when v(m)=$&vh cross=1 td=$&tn
  if tm < 0 or tm > tn + 300p
    echo "decoder_tb error: no mid-bit edge at m in bit $&k"
    quit 1
  end
  let td = -1
  if bits[k] = 1
    meas tran td when v(xdut.md)=$&vh fall=1 td=$&tm
  else
    meas tran td when v(xdut.md)=$&vh rise=1 td=$&tm
  end
  if td < 0 or td > tm + tbit
    echo "decoder_tb error: no md edge within a bit of m in bit $&k"
    quit 1
  end
  if bits[k] = 1
    let rsum = rsum + td - tm
    let rnum = rnum + 1
  else
    let fsum = fsum + td - tm
    let fnum = fnum + 1
  end
  if bits[k] ne bits[k-1]
    let tq = -1
    meas tran tq when v(q)=$&vh cross=1 td=$&tm
    if tq < 0 or tq > tm + tsym
      echo "decoder_tb error: q does not follow m within a symbol in bit $&k"
      quit 1
    end
    let tqk[k] = tq
    let dsum = dsum + tq - tm
    let dnum = dnum + 1
  end
  let k = k + 1
end
if dnum < 8 or rnum < 8 or fnum < 8
  echo "decoder_tb error: too few edges for dq and tau"
  quit 1
end
let dq  = dsum/dnum
let tau = (rsum/rnum + fsum/fnum)/2

* ==============================================================================
* data: q sampled at rclk's rising edges
* ==============================================================================
* The rising edge for bit k follows its mid-bit edge at m by about T/2 + dq, so it lies
* between that edge and the next one. Setup and hold are taken to the changes of q on
* either side.
let twin0 = tstart + nlead*tbit + tsym + tpin
let twin1 = twin0 + ncmp*tbit
let tr = vector(ncmp)
let kr = vector(ncmp)
let errors = 0
let setup = tbit
let hold = tbit
let tlast = -1
let nr = 0
let n = 1
let more = 1
while more > 0
  let t = -1
  meas tran t when v(rclk)=$&vh rise=$&n td=$&twin0
  if t < 0 or t ge twin1
    let more = 0
  else
    if nr ge ncmp
      echo "decoder_tb error: more than $&ncmp rising rclk edges in the compare window"
      quit 1
    end
    let kb = floor((t - tstart - tsym - tpin)/tbit)
    if kb ne nlead + nr
      echo "decoder_tb error: rclk edge at $&t falls in bit $&kb"
      quit 1
    end
    let qv = -99
    meas tran qv find v(q) at=$&t
    if qv < -90
      echo "decoder_tb error: q not found at $&t"
      quit 1
    end
    let errors = errors + ((qv gt vh) ne bits[kb])
    if tqk[kb] > 0
      let tlast = tqk[kb]
    end
    if tlast > 0 and t - tlast < setup
      let setup = t - tlast
    end
    if kb + 1 < nlead + ncmp
      if tqk[kb+1] > 0 and tqk[kb+1] - t < hold
        let hold = tqk[kb+1] - t
      end
    end
    let tr[nr] = t
    let kr[nr] = kb
    let nr = nr + 1
    let n = n + 1
  end
end
if nr ne ncmp
  echo "decoder_tb error: $&nr rising rclk edges against $&ncmp bits"
  quit 1
end

* ---- runts: rclk crosses 20 % and 80 % of the supply as often as the middle ----
let rv = v(rclk)
let np = length(rv)
let r0 = rv[0, np - 2]
let r1 = rv[1, np - 1]
let tw = time[0, np - 2]
let inw = (tw ge twin0)*(tw lt twin1)
foreach frac 0.2 0.8
  let th = $frac*vsupply
  let nrise = mean(inw*(r0 lt th)*(r1 ge th))*(np - 1)
  let nfall = mean(inw*(r0 ge th)*(r1 lt th))*(np - 1)
  if abs(nrise - ncmp) > 0.5 or abs(nfall - ncmp) > 1.5
    echo "decoder_tb error: rclk crosses $frac of the supply $&nrise times rising and $&nfall falling, against $&ncmp bits"
    quit 1
  end
end

* ---- rclk jitter against a 1 GHz grid fitted in phase ----
let tie = tr - kr*tbit
let tie = tie - mean(tie)
let jitter = vecmax(tie) - vecmin(tie)

* ==============================================================================
* ring: ringdiv from its first fall to its first rise
* ==============================================================================
* The divider restarts at zero on every closure, so ringdiv falls on the ring's first edge
* and rises 16 ring periods later. The difference of its two delays behind md enters the
* half-period divided by 32 and is printed as ringdiv_skew_ps.
let half = vector(2)
let skew = vector(2)
let tc = vector(2)
let tc[0] = tcal1
let tc[1] = tcal2
let j = 0
while j < 2
  let t0 = tc[j]
  let ts = -1
  let ta = -1
  let tb = -1
  let tma = -1
  let tmb = -1
  meas tran ts when v(xdut.sel_r)=$&vh rise=1 td=$&t0
  if ts > 0
    meas tran ta when v(ringdiv)=$&vh fall=1 td=$&ts
    meas tran tma when v(xdut.md)=$&vh fall=1 td=$&ts
    meas tran tmb when v(xdut.md)=$&vh fall=17 td=$&ts
  end
  if ta > 0
    meas tran tb when v(ringdiv)=$&vh rise=1 td=$&ta
  end
  if ts < 0 or ta < 0 or tb < 0 or tma < 0 or tmb < 0 or tb > t0 + tring
    echo "decoder_tb error: ringdiv does not complete 16 ring periods in calibration $&j"
    quit 1
  end
  if ta < tma or tb < tmb or ta > tma + 2n or tb > tmb + 2n
    echo "decoder_tb error: ringdiv edges do not follow the ring's edges 1 and 17 in calibration $&j"
    quit 1
  end
  let half[j] = (tb - ta)/32
  let skew[j] = (tb - tmb) - (ta - tma)
  let j = j + 1
end

* ==============================================================================
* figures
* ==============================================================================
let bits_compared     = nr
let dq_ps             = dq*1e12
let tau_ps            = tau*1e12
let ring_half_ps      = half[0]*1e12
let ring_minus_tau_ps = (half[0] - tau)*1e12
let ring_half_live_ps = half[1]*1e12
let ring_live_error_ps = abs(half[1] - half[0])*1e12
let ringdiv_skew_ps   = skew[0]*1e12
let rclk_jitter_pp_ps = jitter*1e12
let q_setup_ps        = setup*1e12
let q_hold_ps         = hold*1e12
echo "code = $&code"
echo "errors = $&errors"
echo "bits = $&bits_compared"
echo "dq_ps = $&dq_ps"
echo "tau_ps = $&tau_ps"
echo "ring_half_ps = $&ring_half_ps"
echo "ring_minus_tau_ps = $&ring_minus_tau_ps"
echo "ring_half_live_ps = $&ring_half_live_ps"
echo "ring_live_error_ps = $&ring_live_error_ps"
echo "ringdiv_skew_ps = $&ringdiv_skew_ps"
echo "rclk_jitter_pp_ps = $&rclk_jitter_pp_ps"
echo "q_setup_ps = $&q_setup_ps"
echo "q_hold_ps = $&q_hold_ps"
.endc
.end
