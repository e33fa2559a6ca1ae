clkbuf block testbench: duty, delay and edges at 1 GHz and 250 MHz
* ==============================================================================
* clkbuf_tb.sp        clkbuf on the lane's clock loads
* ==============================================================================

.param edge = 60p
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies ----
Vlane  vddl 0 {vdd}
Vlogic vddg 0 {vdd}

* ---- clocks, 50 ohm sources ----
Vck1g  ck1g_src  0 pulse(0 {vdd} 1.0n {edge} {edge} {0.5n-edge} 1n)
Vck500 ck500_src 0 pulse(0 {vdd} 2.1n {edge} {edge} {1n-edge}   2n)
Vck250 ck250_src 0 pulse(0 {vdd} 1.5n {edge} {edge} {2n-edge}   4n)
Rck1g  ck1g_src  ck1g_in  50
Rck500 ck500_src ck500_in 50
Rck250 ck250_src ck250_in 50
Xcb1g  ck1g_in  ck1g  vddl 0 clkbuf
Xcb500 ck500_in ck500 vddl 0 clkbuf
Xcb250 ck250_in ck250 vddl 0 clkbuf

* ---- loads as in the lane ----
Vd0 d0 0 0
Xtx0 ck250 d0 0 0 vddg vddg txd0 sky130_fd_sc_hd__dfxtp_1
Xtx1 ck250 d0 0 0 vddg vddg txd1 sky130_fd_sc_hd__dfxtp_1
Xtx2 ck250 d0 0 0 vddg vddg txd2 sky130_fd_sc_hd__dfxtp_1
Xtx3 ck250 d0 0 0 vddg vddg txd3 sky130_fd_sc_hd__dfxtp_1
Xser txd0 txd1 txd2 txd3 ck250 ck500 q vddl 0 ser4
Xenc q ck1g m vddl 0 menc
Cm m 0 5f

* ---- clock routes, 100 um of met1 each ----
Cwck1g  ck1g  0 10f
Cwck500 ck500 0 10f
Cwck250 ck250 0 10f

* ngspice's step is capped at 10 ps. Against a 2 ps cap the edges read within 2 ps at a
* quarter of the run time.
.tran 5p 11n 0 10p

.control
run
let vd = mean(v(vddl))
let lo = 0.2*vd
let hi = 0.8*vd
let mid = 0.5*vd

* ---- 1 GHz, sixth cycle ----
let high_1g = -1
let delay_rise_1g = -1
let delay_fall_1g = -1
let rise_1g = -1
let fall_1g = -1
meas tran high_1g trig v(ck1g) val=$&mid rise=6 targ v(ck1g) val=$&mid fall=6
meas tran delay_rise_1g trig v(ck1g_in) val=$&mid rise=6 targ v(ck1g) val=$&mid rise=6
meas tran delay_fall_1g trig v(ck1g_in) val=$&mid fall=6 targ v(ck1g) val=$&mid fall=6
meas tran rise_1g trig v(ck1g) val=$&lo rise=6 targ v(ck1g) val=$&hi rise=6
meas tran fall_1g trig v(ck1g) val=$&hi fall=6 targ v(ck1g) val=$&lo fall=6

* ---- 250 MHz, second cycle ----
let high_250m = -1
let delay_rise_250m = -1
let delay_fall_250m = -1
let rise_250m = -1
let fall_250m = -1
meas tran high_250m trig v(ck250) val=$&mid rise=2 targ v(ck250) val=$&mid fall=2
meas tran delay_rise_250m trig v(ck250_in) val=$&mid rise=2 targ v(ck250) val=$&mid rise=2
meas tran delay_fall_250m trig v(ck250_in) val=$&mid fall=2 targ v(ck250) val=$&mid fall=2
meas tran rise_250m trig v(ck250) val=$&lo rise=2 targ v(ck250) val=$&hi rise=2
meas tran fall_250m trig v(ck250) val=$&hi fall=2 targ v(ck250) val=$&lo fall=2

let worst = min(min(min(high_1g, delay_rise_1g), min(delay_fall_1g, rise_1g)), fall_1g)
let worst = min(worst, min(min(high_250m, delay_rise_250m), min(delay_fall_250m, rise_250m)))
let worst = min(worst, fall_250m)
if worst le 0
  echo "ERROR: a clock edge was not found"
  quit 1
end

* ---- figures, the worse clock under the plain name ----
let duty_error_1g_ps = abs(high_1g - 0.5n)*1e12
let duty_error_250m_ps = abs(high_250m - 2n)*1e12
let delay_1g_ps = max(delay_rise_1g, delay_fall_1g)*1e12
let delay_250m_ps = max(delay_rise_250m, delay_fall_250m)*1e12
let rise_1g_ps = rise_1g*1e12
let rise_250m_ps = rise_250m*1e12
let fall_1g_ps = fall_1g*1e12
let fall_250m_ps = fall_250m*1e12
let duty_error_ps = max(duty_error_1g_ps, duty_error_250m_ps)
let delay_ps = max(delay_1g_ps, delay_250m_ps)
let rise_ps = max(rise_1g_ps, rise_250m_ps)
let fall_ps = max(fall_1g_ps, fall_250m_ps)
print duty_error_ps delay_ps rise_ps fall_ps
print duty_error_1g_ps delay_1g_ps rise_1g_ps fall_1g_ps
print duty_error_250m_ps delay_250m_ps rise_250m_ps fall_250m_ps
.endc
.end
