rxfront_tb  Manchester PRBS7 through pads, channel, term and rxbuf
* ==============================================================================
* rxfront_tb.sp       receiver front end, pad to rxbuf output
* ==============================================================================

* ---- supplies ----
Vdrv   vdd_drv   0  {vdd}
Vterm  vdd_term  0  {vdd}
Vrx    vdd_rx    0  {vdd}
Vnbr   vdd_nbr   0  {vdd}

* ---- pattern ----
* Every PWL is rewritten by the control block. src, srca and srcb carry the
* line codes of victim and neighbours, label holds each victim symbol's
* level, stepping within 1 ps before it starts, and gives the eye its known
* symbols.
Vsrc   src    0  pwl(0 0 1n 0)
Rsrc   src    m  50
Vsrca  srca   0  pwl(0 0 1n 0)
Rsrca  srca   ma 50
Vsrcb  srcb   0  pwl(0 0 1n 0)
Rsrcb  srcb   mb 50
Vlabel label  0  pwl(0 0 1n 0)
Rlabel label  0  1meg
.csparam vsupply = {vdd}

* ---- victim: driver, near pad, line, far pad, term ----
Xdrv   m     near  vdd_drv   0  txdrv
Xpadn  near  vdd_drv   0  pad
Xline  near  far  near_a  far_a  near_b  far_b  0  channel
Xpadf  far   vdd_term  0  pad
Xterm  far   vdd_term  0  term

* ---- receiver and its load ----
* decoder input m estimated at 25 fF: line mux input, two flop clock pins,
* half-bit tap logic and 40 um of route
Xrx    far   out  vdd_rx  0  rxbuf
Cwm    out   0    25f

* ---- neighbours, each with its own PRBS7 ----
Xdrva  ma      near_a  vdd_nbr  0  txdrv
Xpadna near_a  vdd_nbr  0  pad
Xpadfa far_a   vdd_nbr  0  pad
Xterma far_a   vdd_nbr  0  term
Xdrvb  mb      near_b  vdd_nbr  0  txdrv
Xpadnb near_b  vdd_nbr  0  pad
Xpadfb far_b   vdd_nbr  0  pad
Xtermb far_b   vdd_nbr  0  term

* ---- line ----
.include $ROOT/channel/channel.spice

.control

* ==============================================================================
* pattern: idle low, settling bits, then one whole PRBS7 period
* ==============================================================================
* The settling run is 40 bits, because rxbuf's bias settles in about 30 ns after
* the static line at the start.
let tbit   = 1n
let tsym   = 500p
let tedge  = 60p
let tstart = 2n
let nlead  = 40
let nbit   = 127
let vhigh  = vsupply

let nsym   = 2*(nlead + nbit)
let npts   = 4*nsym + 4
let tend   = tstart + nsym*tsym

* ---- victim, neighbour a, neighbour b: PRBS7 from their own seeds ----
let seed  = vector(3)
let seed[0] = 127
let seed[1] = 21
let seed[2] = 106
let p = 0
while p < 3
  let lfsr  = vector(7)
  let scale = 1
  let i = 0
  while i < 7
    let lfsr[i] = floor(seed[p]/scale) - 2*floor(seed[p]/(2*scale))
    let scale = 2*scale
    let i = i + 1
  end
  let level = vector(nsym)
  let k = 0
  while k < nlead + nbit
    let bit = lfsr[6]
    let fb = lfsr[6] + lfsr[5] - 2*lfsr[6]*lfsr[5]
    let lfsr[6] = lfsr[5]
    let lfsr[5] = lfsr[4]
    let lfsr[4] = lfsr[3]
    let lfsr[3] = lfsr[2]
    let lfsr[2] = lfsr[1]
    let lfsr[1] = lfsr[0]
    let lfsr[0] = fb
    let level[2*k]   = 1 - bit
    let level[2*k+1] = bit
    let k = k + 1
  end

  * line code with tedge ramps from tstart
  let wave  = vector(npts)*0
  let lab   = vector(npts)*0
  let prev  = 0
  let n = 2
  let k = 0
  while k < nsym
    let tk = tstart + k*tsym
    let wave[n]   = tk - tedge/2
    let wave[n+1] = prev*vhigh
    let wave[n+2] = tk + tedge/2
    let wave[n+3] = level[k]*vhigh
    let lab[n]    = tk - 1p
    let lab[n+1]  = prev
    let lab[n+2]  = tk
    let lab[n+3]  = level[k]
    let prev = level[k]
    let n = n + 4
    let k = k + 1
  end
  let wave[npts-2] = tend + 1n
  let wave[npts-1] = prev*vhigh
  let lab[npts-2]  = tend + 1n
  let lab[npts-1]  = prev
  if p eq 0
    alter @vsrc[pwl] = wave
    alter @vlabel[pwl] = lab
    let sent = level
  end
  if p eq 1
    alter @vsrca[pwl] = wave
  end
  if p eq 2
    alter @vsrcb[pwl] = wave
  end
  let p = p + 1
end
let level = sent

* symbol transitions expected in the window
let tmeas = tstart + 2*nlead*tsym
let k0 = 2*nlead
let nedge = 0
let k = k0
while k < nsym
  let nedge = nedge + abs(level[k] - level[k-1])
  let k = k + 1
end

* The window vectors below are linearized on the 2 ps print step. A 10 ps cap on
* ngspice's step reads every figure within 0.2 ps of a 5 ps cap in half the time.
tran 2p $&tend 0 10p

* ---- decoder-input waveform and sent bits for the interval script ----
let vhalf = vhigh/2
wrdata rxfront_wave.txt out
echo "first_symbol = $&tstart" > rxfront_bits.txt
echo "bit = $&tbit" >> rxfront_bits.txt
echo "start = $&tmeas" >> rxfront_bits.txt
echo "stop = $&tend" >> rxfront_bits.txt
echo "threshold = $&vhalf" >> rxfront_bits.txt
let k = 0
while k < nlead + nbit
  let bit = level[2*k+1]
  echo "$&bit" >> rxfront_bits.txt
  let k = k + 1
end

* ==============================================================================
* window vectors on a 2 ps grid
* ==============================================================================
linearize far out label vterm#branch vrx#branch
let dt  = 2p
let ns  = floor(tsym/dt + 0.5)
let i0  = floor(tmeas/dt + 0.5)
let len = 2*nbit*ns
let i1  = i0 + len - 1
let farw  = far[i0, i1]
let outw  = out[i0, i1]
let labw  = label[i0, i1]
let labp  = label[i0 - ns, i1 - ns]
let iterm = vterm#branch[i0, i1]
let irx   = vrx#branch[i0, i1]
let idx   = vector(len)
let phase = idx - ns*floor(idx/ns)

* ---- far-pad levels ----
let far_swing = vecmax(farw) - vecmin(farw)
let far_mid   = mean(farw)

* ---- far-pad eye, known symbols, best phase over two symbols ----
let far_eye = -10
let j = 0
while j < ns
  let sel = phase eq j
  let hi  = sel*labw
  let lo  = sel*(1 - labw)
  let e1  = vecmin(farw*hi + 10*(1 - hi)) - vecmax(farw*lo - 10*(1 - lo))
  let e2  = vecmin(farw*lo + 10*(1 - lo)) - vecmax(farw*hi - 10*(1 - hi))
  let hi  = sel*labp
  let lo  = sel*(1 - labp)
  let e3  = vecmin(farw*hi + 10*(1 - hi)) - vecmax(farw*lo - 10*(1 - lo))
  let e4  = vecmin(farw*lo + 10*(1 - lo)) - vecmax(farw*hi - 10*(1 - hi))
  let e12 = (e1 + e2 + abs(e1 - e2))/2
  let e34 = (e3 + e4 + abs(e3 - e4))/2
  let e   = (e12 + e34 + abs(e12 - e34))/2
  let far_eye = (far_eye + e + abs(far_eye - e))/2
  let j = j + 5
end

* ==============================================================================
* crossings against the 500 ps symbol grid, far pad at its mean, out at vdd/2
* ==============================================================================
let offset  = vector(2)
let spread  = vector(2)
let skew    = vector(2)
let count   = vector(2)
let ix = 0
foreach wave farw outw
  if ix eq 0
    let thr = far_mid
  else
    let thr = vhigh/2
  end
  let s   = $wave - thr
  let s0  = s[0, len - 2]
  let s1  = s[1, len - 1]
  let cr  = (s0 lt 0)*(s1 ge 0)
  let cf  = (s0 ge 0)*(s1 lt 0)
  let c   = cr + cf
  let den = c*(s0 - s1) + (1 - c)
  let tc  = (idx[0, len - 2] + c*s0/den)*dt
  let u   = tc/tsym - floor(tc/tsym)
  let z   = mean(c*cos(2*pi*u)) + j(mean(c*sin(2*pi*u)))
  let uref = ph(z)/(2*pi)
  let d   = u - uref
  let d   = d - floor(d + 0.5)
  let count[ix]  = mean(c)*(len - 1)
  let offset[ix] = uref + mean(c*d)/mean(c)
  let spread[ix] = (vecmax(c*d - 10*(1 - c)) - vecmin(c*d + 10*(1 - c)))*tsym
  let skew[ix]   = (mean(cf*d)/mean(cf) - mean(cr*d)/mean(cr))*tsym
  let ix = ix + 1
end

let buf_eye   = tsym - spread[1]
let buf_dcd   = abs(skew[1])
let lag       = offset[1] - offset[0]
let buf_delay = (lag - floor(lag))*tsym
let energy    = -vhigh*(mean(iterm) + mean(irx))*len*dt/nbit

* ==============================================================================
* figures
* ==============================================================================
let bad = (abs(count[0] - nedge) gt 1) + (abs(count[1] - nedge) gt 1)
let count_far = count[0]
let count_out = count[1]
if bad gt 0
  echo "rxfront_tb error: crossings far $&count_far out $&count_out against $&nedge symbol edges"
else
  let far_swing_mv = far_swing*1e3
  let far_eye_mv   = far_eye*1e3
  let far_mid_mv   = far_mid*1e3
  let buf_eye_ps   = buf_eye*1e12
  let buf_dcd_ps   = buf_dcd*1e12
  let buf_delay_ps = buf_delay*1e12
  let energy_pj    = energy*1e12
  echo "far_swing_mv = $&far_swing_mv"
  echo "far_eye_mv = $&far_eye_mv"
  echo "far_mid_mv = $&far_mid_mv"
  echo "buf_eye_ps = $&buf_eye_ps"
  echo "buf_dcd_ps = $&buf_dcd_ps"
  echo "buf_delay_ps = $&buf_delay_ps"
  echo "energy_pj = $&energy_pj"
end
.endc

.end
