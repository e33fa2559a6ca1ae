aperture: decoder edge flops' setup and hold, md swept against m through the decoder
* ==============================================================================
* aperture.sp         edge flops' setup and hold through the decoder
* ==============================================================================
*
* x is the time from the m edge at the flops' clock pins to the md edge at their D pins,
* 50 % to 50 %, so a negative x is setup (md before the edge) and a positive x is hold.

.param tedge   = 80p     $ source ramp; m then swings 20 to 80 % in 30 to 35 ps, as rxbuf drives it
.param tpre    = 500p    $ one symbol, the first pulse of cases 1 and 3
.param tquiet  = 200p    $ idle after a trial's last md edge
.param reach   = 250p    $ the nominal window's distance; clock-to-qs has settled there
.param steps   = 8       $ bisection passes, so each bracket ends 500 ps / 2^8 = 1.95 ps wide
.param pushout = 1.1     $ clock-to-qs at most 10 % over its settled value
.param glitch  = 0.1     $ qs within 10 % of the supply of its rail
.csparam vsupply = {vdd}
.csparam tedge   = {tedge}
.csparam tpre    = {tpre}
.csparam tquiet  = {tquiet}
.csparam reach   = {reach}
.csparam steps   = {steps}
.csparam pushout = {pushout}
.csparam glitch  = {glitch}

* ---- rxbuf's two restoring stages, device for device ----
.subckt bench_rxout a y VDD VSS
XM3 z a VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58
XM4 z a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=0.35 ad=1.25 as=1.25 pd=9.18  ps=9.18
XM5 y z VSS VSS sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM6 y z VDD VDD sky130_fd_pr__pfet_01v8     w=14  l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Cwz z VSS 1f
.ends bench_rxout

* ---- supply ----
Vdd VDD 0 {vdd}

* ---- m: 50 ohm source and rxbuf's output stages ----
* The PWL is written by the control block.
Vsrc src 0 pwl(0 0 1n 0)
Rsrc src drv 50
Xrx  drv m VDD 0 bench_rxout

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
Vcal cals 0 0
Rcal cals cal 50

* ---- decoder, outputs loaded as des4 loads them ----
Xdut m c0 c1 c2 c3 c4 cal q rclk ringdiv VDD 0 decoder
Cq    q       0 15f
Crclk rclk    0 15f
Cdiv  ringdiv 0 5f

.options klu

.control
set noaskquit
let vh = vsupply/2
let tauc = vector(2)*0
let code = 0
let tau_guess = 0

* ==============================================================================
* code nearest 1000 ps
* ==============================================================================
* tau at code 0 from one rising edge and at code 31 from one falling edge, and the code
* between them by straight-line interpolation. A line near 1000 ps, the late side's end,
* brings md to the sampling edge with m's pulses near a symbol long, as data brings it
* there. Near 750 ps cases 1 and 3 would leave E about 150 ps after m's previous edge,
* and a shorter first pulse is swallowed by the line. ff tops out at code 31.
let wave = vector(10)
let wave[0] = 0
let wave[1] = 0
let wave[2] = 0.3n
let wave[3] = 0
let wave[4] = 0.3n + tedge
let wave[5] = vsupply
let wave[6] = 1.6n
let wave[7] = vsupply
let wave[8] = 1.6n + tedge
let wave[9] = 0
alter @vsrc[pwl] = wave
let cw = vector(6)
let cw[0] = 0
let cw[1] = 0
let cw[2] = 1.3n
let cw[3] = 0
let cw[4] = 1.3n + tedge
let cw[5] = vsupply
alter @vc0[pwl] = cw
alter @vc1[pwl] = cw
alter @vc2[pwl] = cw
alter @vc3[pwl] = cw
alter @vc4[pwl] = cw
tran 5p 3.3n 0 20p

let swing = vecmax(v(m)) - vecmin(v(m))
if swing < 0.8*vsupply
  echo "aperture error: m does not swing"
  quit 1
end
let tmr = -1
let tdr = -1
let tmf = -1
let tdf = -1
meas tran tmr when v(m)=$&vh rise=1
meas tran tdr when v(xdut.md)=$&vh fall=1
meas tran tmf when v(m)=$&vh fall=1
meas tran tdf when v(xdut.md)=$&vh rise=1
if tmr < 0 or tdr < 0 or tmf < 0 or tdf < 0 or tdr < tmr or tdr > 1.3n or tdf < tmf
  echo "aperture error: no clean line delay at code 0 or 31"
  quit 1
end
let tauc[0] = tdr - tmr
let tauc[1] = tdf - tmf
if tauc[1] le tauc[0]
  echo "aperture error: tau does not rise from code 0 to code 31"
  quit 1
end
let code = floor(31*(1000p - tauc[0])/(tauc[1] - tauc[0]) + 0.5)
let code = code*(code gt 0)
let code = code - (code - 31)*(code gt 31)
let tau_guess = tauc[0] + code*(tauc[1] - tauc[0])/31
let cv = vector(4)
let cv[0] = 0
let cv[2] = 1n
let cv[1] = vsupply*(floor(code/1) % 2)
let cv[3] = cv[1]
alter @vc0[pwl] = cv
let cv[1] = vsupply*(floor(code/2) % 2)
let cv[3] = cv[1]
alter @vc1[pwl] = cv
let cv[1] = vsupply*(floor(code/4) % 2)
let cv[3] = cv[1]
alter @vc2[pwl] = cv
let cv[1] = vsupply*(floor(code/8) % 2)
let cv[3] = cv[1]
alter @vc3[pwl] = cv
let cv[1] = vsupply*(floor(code/16) % 2)
let cv[3] = cv[1]
alter @vc4[pwl] = cv
setplot const
destroy all

* ==============================================================================
* trials
* ==============================================================================
* P is the m edge that launches the md edge under test, and E the edge that samples it,
* placed d - x after P. Each case starts from a long idle of m, which leaves q as the case
* needs it, and each of its pulses before E is at least a symbol long where the line must
* pass it.
*
*   case  flop   md    m after the idle                                 setup side
*   0     set    rise  P falls, E rises                                 sets
*   1     set    fall  falls, P rises tpre later, falls tpre later, E    holds q low
*   2     clear  fall  P rises, E falls                                 clears
*   3     clear  rise  rises, P falls tpre later, rises tpre later, E    holds q high
*
* Cases 1 and 3 meet md near E only on the setup side: their hold side needs two like edges
* of m less than d apart, which no data pattern has, and pulses the line swallows. The six
* searches, in the order their trials sit in every pass, are the setup and hold of case 0,
* the setup of case 1, the setup and hold of case 2 and the setup of case 3.
*
* A trial passes, where the flop must act, if qs crosses mid-rail within pushout times the
* case's settled clock-to-qs, and, where it must not, if qs stays within glitch times the
* supply of its rail. Pass 0 puts every trial reach from E on its passing side. That gives
* the settled clock-to-qs, and for cases 0 and 2 each trial is the far end of the other's
* bracket. Every later pass halves every bracket.
let nsearch = 6
let jcase   = vector(6)*0
let jside   = vector(6)*0
let jcase[2] = 1
let jcase[3] = 2
let jcase[4] = 2
let jcase[5] = 3
let jside[1] = 1
let jside[4] = 1
let tcq     = vector(4)*0
let dq      = vector(2)*0
let slew    = vector(2)*0
let dm      = vector(4)*0
let dly     = vector(4)*0 + tau_guess
let ptgt    = vector(6)*0
let ftgt    = vector(6)*0
let pdel    = vector(6)*0
let fdel    = vector(6)*0
let fseen   = vector(6)*0
let tgt     = vector(6)*0
let xm      = vector(6)*0
let tp      = vector(6)*0
let te      = vector(6)*0
let et      = vector(20)*0
let j = 0
while j < nsearch
  let ptgt[j] = reach*(2*jside[j] - 1)
  let ftgt[j] = -ptgt[j]
  let j = j + 1
end

let pass = 0
while pass le steps
  if pass = 0
    let tgt = ptgt
  else
    let tgt = (ptgt + ftgt)/2
  end

  * ---- edges, m idle high from the start ----
  let nedge = 0
  let t = 0.5n
  let j = 0
  while j < nsearch
    let c = jcase[j]
    if j = 3
      let et[nedge] = t
      let nedge = nedge + 1
      let t = t + dly[0] + tquiet
    end
    if c % 2 = 1
      let et[nedge] = t
      let nedge = nedge + 1
      let t = t + tpre
    end
    let tp[j] = t
    let te[j] = t + dly[c] - tgt[j]
    let et[nedge] = t
    let nedge = nedge + 1
    if c % 2 = 1
      if te[j] < t + tpre + 100p
        echo "aperture error: E comes less than 100 ps after m's previous edge in search $&j of pass $&pass"
        quit 1
      end
      let et[nedge] = t + tpre
      let nedge = nedge + 1
    end
    let et[nedge] = te[j]
    let nedge = nedge + 1
    let t = te[j] + dly[c] + tquiet
    let j = j + 1
  end
  let tstop = t
  let wave = vector(4*nedge + 4)
  let wave[0] = 0
  let wave[1] = vsupply
  let k = 0
  while k < nedge
    let before = 1 - (k % 2)
    let wave[4*k+2] = et[k]
    let wave[4*k+3] = before*vsupply
    let wave[4*k+4] = et[k] + tedge
    let wave[4*k+5] = (1 - before)*vsupply
    let k = k + 1
  end
  let wave[4*nedge+2] = tstop + 1n
  let wave[4*nedge+3] = vsupply*((nedge % 2) eq 0)
  alter @vsrc[pwl] = wave
  tran 5p $&tstop 0 20p

  let swing = vecmax(v(m)) - vecmin(v(m))
  if swing < 0.8*vsupply
    echo "aperture error: m does not swing in pass $&pass"
    quit 1
  end

  * ---- each trial ----
  let j = 0
  while j < nsearch
    let c = jcase[j]
    let act = (c % 2) eq jside[j]
    if c < 2
      set e_sense = rise
    else
      set e_sense = fall
    end
    if c = 0 or c = 3
      set p_sense = fall
      set d_sense = rise
    else
      set p_sense = rise
      set d_sense = fall
    end
    let t0 = tp[j]
    let t1 = te[j]
    let tpm = -1
    let tem = -1
    let tdm = -1
    meas tran tpm when v(m)=$&vh $p_sense=1 td=$&t0
    meas tran tem when v(m)=$&vh $e_sense=1 td=$&t1
    if tpm > 0
      meas tran tdm when v(xdut.md)=$&vh $d_sense=1 td=$&tpm
    end
    if tpm < 0 or tem < 0 or tdm < 0 or tpm > t0 + 300p or tem > t1 + 300p
      echo "aperture error: m or md edge missing in search $&j of pass $&pass"
      quit 1
    end
    let x = tdm - tem
    if pass = 0
      if (jside[j] = 0 and x > -reach/2) or (jside[j] = 1 and x < reach/2)
        echo "aperture error: md lands less than half of reach from E in search $&j of pass 0"
        quit 1
      end
    else
      if abs(x - tgt[j]) > 50p
        echo "aperture error: md lands more than 50 ps from its place in search $&j of pass $&pass"
        quit 1
      end
    end

    * qs must rest on the case's rail when E comes
    let qpre = -1
    meas tran qpre find v(xdut.qs) at=$&tem
    let qlow = glitch*vsupply
    let qhigh = (1 - glitch)*vsupply
    if qpre < -0.5 or (c < 2 and qpre > qlow) or (c ge 2 and qpre < qhigh)
      echo "aperture error: qs is not on its rail before E in search $&j of pass $&pass"
      quit 1
    end

    let tend = tem + dly[c] + 100p
    let qext = -1
    if c < 2
      meas tran qext max v(xdut.qs) from=$&tem to=$&tend
      let excursion = qext
    else
      meas tran qext min v(xdut.qs) from=$&tem to=$&tend
      let excursion = vsupply - qext
    end
    if qext < -0.5
      echo "aperture error: qs not read after E in search $&j of pass $&pass"
      quit 1
    end
    let delay = -1
    if excursion > vh
      let tq = -1
      meas tran tq when v(xdut.qs)=$&vh $e_sense=1 td=$&tem
      if tq < 0
        echo "aperture error: qs crossing not found in search $&j of pass $&pass"
        quit 1
      end
      let delay = tq - tem
    end

    if act > 0
      if pass = 0
        let good = delay gt 0
      else
        let good = (delay gt 0)*(delay le pushout*tcq[c])
      end
    else
      let good = excursion le glitch*vsupply
    end

    if pass = 0
      if good = 0
        echo "aperture error: the flop's decision is not clean with md reach from E in search $&j"
        quit 1
      end
      let dm[c] = dm[c] + (tdm - tpm)/(2 - (c % 2))
      let xm[j] = x

      * settled clock-to-qs, dq and m's edges on the data changes
      if act > 0
        let tcq[c] = delay
        let tqp = -1
        meas tran tqp when v(q)=$&vh $e_sense=1 td=$&tem
        if tqp < 0
          echo "aperture error: q does not follow qs in search $&j"
          quit 1
        end
        let dq[c/2] = tqp - tem
        let v20 = 0.2*vsupply
        let v80 = 0.8*vsupply
        let ta = -1
        let tb = -1
        meas tran ta when v(m)=$&v20 $e_sense=1 td=$&t1
        meas tran tb when v(m)=$&v80 $e_sense=1 td=$&t1
        if ta < 0 or tb < 0
          echo "aperture error: m's edge not read in search $&j"
          quit 1
        end
        let slew[c/2] = abs(tb - ta)
      end
    else
      if good > 0
        let ptgt[j] = tgt[j]
        let pdel[j] = x
      else
        let ftgt[j] = tgt[j]
        let fdel[j] = x
        let fseen[j] = 1
      end
    end
    let j = j + 1
  end

  setplot const
  destroy all
  if pass = 0
    let dly = dm
    let pdel = xm
    let fdel[0] = xm[1]
    let fdel[1] = xm[0]
    let fdel[3] = xm[4]
    let fdel[4] = xm[3]
    let fseen[0] = 1
    let fseen[1] = 1
    let fseen[3] = 1
    let fseen[4] = 1
  end
  let pass = pass + 1
end

* ==============================================================================
* figures
* ==============================================================================
* Each figure is the passing end of its bracket, as md landed there. Setup is counted as md
* before E, so a negative setup means md may come after E and still be taken.
let j = 0
while j < nsearch
  if fseen[j] = 0
    echo "aperture error: search $&j never failed, so its edge lies beyond its bracket"
    quit 1
  end
  if abs(pdel[j] - fdel[j]) > 10p
    echo "aperture error: the two ends of bracket $&j lie more than 10 ps apart"
    quit 1
  end
  let j = j + 1
end

let setup_set_rise_ps   = -pdel[0]*1e12
let hold_set_rise_ps    = pdel[1]*1e12
let setup_set_fall_ps   = -pdel[2]*1e12
let setup_clear_fall_ps = -pdel[3]*1e12
let hold_clear_fall_ps  = pdel[4]*1e12
let setup_clear_rise_ps = -pdel[5]*1e12
let setup = -pdel[0]
if -pdel[2] > setup
  let setup = -pdel[2]
end
if -pdel[3] > setup
  let setup = -pdel[3]
end
if -pdel[5] > setup
  let setup = -pdel[5]
end
let hold = pdel[1]
if pdel[4] > hold
  let hold = pdel[4]
end
let setup_ps      = setup*1e12
let hold_ps       = hold*1e12
let aperture_ps   = (setup + hold)*1e12
let resolution_ps = abs(ptgt[0] - ftgt[0])*1e12
let tcq_set_ps    = tcq[0]*1e12
let tcq_clear_ps  = tcq[2]*1e12
let dq_ps         = vecmax(dq)*1e12
let tau_ps        = (dly[0] + dly[2])/2*1e12
let m_rise_ps     = slew[0]*1e12
let m_fall_ps     = slew[1]*1e12
echo "code = $&code"
echo "tau_ps = $&tau_ps"
echo "m_rise_ps = $&m_rise_ps"
echo "m_fall_ps = $&m_fall_ps"
echo "tcq_set_ps = $&tcq_set_ps"
echo "tcq_clear_ps = $&tcq_clear_ps"
echo "dq_ps = $&dq_ps"
echo "setup_set_rise_ps = $&setup_set_rise_ps"
echo "hold_set_rise_ps = $&hold_set_rise_ps"
echo "setup_set_fall_ps = $&setup_set_fall_ps"
echo "setup_clear_fall_ps = $&setup_clear_fall_ps"
echo "hold_clear_fall_ps = $&hold_clear_fall_ps"
echo "setup_clear_rise_ps = $&setup_clear_rise_ps"
echo "resolution_ps = $&resolution_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "aperture_ps = $&aperture_ps"
.endc
.end
