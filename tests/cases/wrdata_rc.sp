wrdata format case
* ==============================================================================
* wrdata_rc.sp        RC step and supply charge for the wrdata reader
* ==============================================================================

* ---- pulse into RC ----
v1 a 0 pulse(0 1.8 0.5n 60p 60p 1n 3n)
r1 a b 1k
c1 b 0 100f

* ---- supply charging C from zero ----
vdd s 0 dc 1.8
r2 s c 1k
c2 c 0 100f

.control
set num_threads=1
tran 20p 3n uic
wrdata wrdata_rc.txt v(a) v(c) i(vdd)
.endc
.end
