txdrv block testbench: edges, output resistance, far swing and energy
* ==============================================================================
* txdrv_tb.sp         txdrv into pad, channel and termination
* ==============================================================================

.param edge = 60p
.include $ROOT/channel/channel.spice

* ---- supplies ----
* Vtx feeds the driver under test alone, so its charge is the driver's energy.
Vtx   vddt 0 {vdd}
Vrest vddr 0 {vdd}
Vmid  mid  0 {vdd/2}

* ---- 40 bits of PRBS7 as Manchester symbols, 50 ohm source ----
* Symbol k is held from 2 ns + k 500 ps, edges centred on the boundary.
Vm m_src 0 pwl(0 {vdd} 2470p {vdd} 2530p {0} 2970p {0}
+ 3030p {vdd} 3470p {vdd} 3530p {0} 3970p {0}
+ 4030p {vdd} 4470p {vdd} 4530p {0} 4970p {0}
+ 5030p {vdd} 5470p {vdd} 5530p {0} 5970p {0}
+ 6030p {vdd} 6470p {vdd} 6530p {0} 6970p {0}
+ 7030p {vdd} 7470p {vdd} 7530p {0} 8470p {0}
+ 8530p {vdd} 9470p {vdd} 9530p {0} 9970p {0}
+ 10030p {vdd} 10470p {vdd} 10530p {0} 10970p {0}
+ 11030p {vdd} 11470p {vdd} 11530p {0} 11970p {0}
+ 12030p {vdd} 12470p {vdd} 12530p {0} 12970p {0}
+ 13030p {vdd} 13470p {vdd} 13530p {0} 14470p {0}
+ 14530p {vdd} 14970p {vdd} 15030p {0} 15470p {0}
+ 15530p {vdd} 16470p {vdd} 16530p {0} 16970p {0}
+ 17030p {vdd} 17470p {vdd} 17530p {0} 17970p {0}
+ 18030p {vdd} 18470p {vdd} 18530p {0} 18970p {0}
+ 19030p {vdd} 19470p {vdd} 19530p {0} 20470p {0}
+ 20530p {vdd} 21470p {vdd} 21530p {0} 22470p {0}
+ 22530p {vdd} 23470p {vdd} 23530p {0} 23970p {0}
+ 24030p {vdd} 24470p {vdd} 24530p {0} 24970p {0}
+ 25030p {vdd} 25470p {vdd} 25530p {0} 26470p {0}
+ 26530p {vdd} 26970p {vdd} 27030p {0} 27470p {0}
+ 27530p {vdd} 27970p {vdd} 28030p {0} 28470p {0}
+ 28530p {vdd} 28970p {vdd} 29030p {0} 29470p {0}
+ 29530p {vdd} 30470p {vdd} 30530p {0} 30970p {0}
+ 31030p {vdd} 31470p {vdd} 31530p {0} 32470p {0}
+ 32530p {vdd} 33470p {vdd} 33530p {0} 33970p {0}
+ 34030p {vdd} 34470p {vdd} 34530p {0} 34970p {0}
+ 35030p {vdd} 35470p {vdd} 35530p {0} 36470p {0}
+ 36530p {vdd} 37470p {vdd} 37530p {0} 38470p {0}
+ 38530p {vdd} 38970p {vdd} 39030p {0} 39470p {0}
+ 39530p {vdd} 40470p {vdd} 40530p {0} 40970p {0}
+ 41030p {vdd} 41470p {vdd} 41530p {0})
Rm m_src m 50

* ---- driver, near pad, line, far pad and termination ----
Xdrv  m    pad vddt 0 txdrv
Xpadn pad  vddr 0 pad
Xch   pad  far an af bn bf 0 channel
Xpadf far  vddr 0 pad
Xterm far  vddr 0 term

* ---- quiet neighbours, 100 ohm to mid-rail at each end ----
Ran an mid 100
Raf af mid 100
Rbn bn mid 100
Rbf bf mid 100

* ---- output resistance: two more drivers held high and low into 100 ohm ----
* txdrv inverts, so a low input holds the output up
Vhi hi_src 0 {vdd}
Vlo lo_src 0 0
Rhi hi_src hi 50
Rlo lo_src lo 50
Xup   lo up   vddr 0 txdrv
Xdown hi down vddr 0 txdrv
Rup   up   mid 100
Rdown down mid 100

* linearize takes the 1 ps print step as its grid. The 10 ps cap on ngspice's step sets the
* run time, and reads the figures within 1 ps of a 2 ps cap.
.tran 1p 43n 0 10p

.control
run
linearize v(pad) v(far) v(up) v(down) v(vddt) i(vtx)
let vd = mean(v(vddt))
let dt = time[1] - time[0]
let last = length(time) - 1

* ---- output resistance from the drop into 100 ohm ----
let v_up = v(up)[last]
let v_down = v(down)[last]
let i_up = (v_up - vd/2)/100
let i_down = (vd/2 - v_down)/100
if (i_up le 0) or (i_down le 0)
  echo "ERROR: the held drivers do not source or sink current"
  quit 1
end
let rout_up_ohm = (vd - v_up)/i_up
let rout_down_ohm = v_down/i_down

* ---- levels over bits 2 to 39 ----
let first = floor((4n - time[0])/dt + 0.5)
let final = floor((42n - time[0])/dt + 0.5)
let near_high = vecmax(v(pad)[first,final])
let near_low = vecmin(v(pad)[first,final])
let far_swing_mv = (vecmax(v(far)[first,final]) - vecmin(v(far)[first,final]))*1000
if near_high - near_low lt 0.1
  echo "ERROR: the near pad does not switch"
  quit 1
end

* ---- near-pad edges, 20 to 80 % of its own swing ----
* The 25th rising and falling edges follow a settled double symbol.
let lo = near_low + 0.2*(near_high - near_low)
let hi = near_low + 0.8*(near_high - near_low)
let edge_rise = -1
let edge_fall = -1
meas tran edge_rise trig v(pad) val=$&lo rise=25 targ v(pad) val=$&hi rise=25
meas tran edge_fall trig v(pad) val=$&hi fall=25 targ v(pad) val=$&lo fall=25
if (edge_rise le 0) or (edge_fall le 0)
  echo "ERROR: near-pad edges not found"
  quit 1
end
let rise_ps = edge_rise*1e12
let fall_ps = edge_fall*1e12

* ---- energy per bit from the driver's own supply, bits 2 to 39 ----
let energy_pj = -mean(i(vtx)[first,final])*vd*38n/38*1e12

print rise_ps fall_ps rout_up_ohm rout_down_ohm far_swing_mv energy_pj
.endc
.end
