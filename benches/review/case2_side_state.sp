sprat review case 2: A-to-CO delay against side state
* ------------------------------------------------------------------------------
* case2_side_state.sp: A-rise-to-CO-rise delay at two side states
* ------------------------------------------------------------------------------

* corner
.lib cornerMOSlv.lib mos_tt
.param supply = 1.20
.temp 25

.include sg13g2_stdcell.spice
.include sprat_cells.sp

* Every input pin is driven by a pair of sg13g2_inv_1 from a 50 ps ramp.
.subckt drive IN OUT VDD VSS
X1 MID IN  VDD VSS sg13g2_inv_1
X2 OUT MID VDD VSS sg13g2_inv_1
.ends

* supplies and stimulus
VDD  vdd  0 {supply}
VLO  lo   0 0
VHI  hi   0 {supply}
VA   a_in 0 pwl(0 0 1n 0 1.05n {supply})

* side state B = 1, CI = 0
XA1 a_in a1  vdd 0 drive
XB1 hi   b1  vdd 0 drive
XC1 lo   ci1 vdd 0 drive
XU1 a1 b1 ci1 s1 co1 vdd 0 sprat_fa_hyb_1
CS1 s1  0 4f
CO1 co1 0 4f

* side state B = 0, CI = 1
XA2 a_in a2  vdd 0 drive
XB2 lo   b2  vdd 0 drive
XC2 hi   ci2 vdd 0 drive
XU2 a2 b2 ci2 s2 co2 vdd 0 sprat_fa_hyb_1
CS2 s2  0 4f
CO2 co2 0 4f

.control
set num_threads=1
tran 1p 3n
let half = 0.5*vecmax(v(vdd))
meas tran d1 trig v(a1) val=$&half rise=1 targ v(co1) val=$&half rise=1
meas tran d2 trig v(a2) val=$&half rise=1 targ v(co2) val=$&half rise=1

* figures
let case2_a_to_co_b1_ci0_ps = d1*1e12
let case2_a_to_co_b0_ci1_ps = d2*1e12
let case2_delay_ratio       = d1/d2
print case2_a_to_co_b1_ci0_ps
print case2_a_to_co_b0_ci1_ps
print case2_delay_ratio
.endc

.end
