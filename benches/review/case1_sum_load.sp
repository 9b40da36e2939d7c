sprat review case 1: load on S against B-to-CO delay
* ------------------------------------------------------------------------------
* case1_sum_load.sp: B-to-CO delay with S loaded, tt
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
VA   a_in  0 0
VCI  ci_in 0 {supply}
VB   b_in  0 pwl(0 0 1n 0 1.05n {supply})

* present cell, S at 1 fF and 0.3 pF
XA1 a_in  a1  vdd 0 drive
XB1 b_in  b1  vdd 0 drive
XC1 ci_in ci1 vdd 0 drive
XU1 a1 b1 ci1 s1 co1 vdd 0 sprat_fa_hyb_1
CS1 s1  0 1f
CO1 co1 0 4f

XA2 a_in  a2  vdd 0 drive
XB2 b_in  b2  vdd 0 drive
XC2 ci_in ci2 vdd 0 drive
XU2 a2 b2 ci2 s2 co2 vdd 0 sprat_fa_hyb_1
CS2 s2  0 0.3p
CO2 co2 0 4f

* buffered sum, S at 1 fF and 0.3 pF
XA3 a_in  a3  vdd 0 drive
XB3 b_in  b3  vdd 0 drive
XC3 ci_in ci3 vdd 0 drive
XU3 a3 b3 ci3 s3 co3 vdd 0 sprat_fa_hyb_buf
CS3 s3  0 1f
CO3 co3 0 4f

XA4 a_in  a4  vdd 0 drive
XB4 b_in  b4  vdd 0 drive
XC4 ci_in ci4 vdd 0 drive
XU4 a4 b4 ci4 s4 co4 vdd 0 sprat_fa_hyb_buf
CS4 s4  0 0.3p
CO4 co4 0 4f

.control
set num_threads=1
tran 1p 8n
let half = 0.5*vecmax(v(vdd))

* present cell
meas tran d1 trig v(b1) val=$&half rise=1 targ v(co1) val=$&half rise=1
meas tran d2 trig v(b2) val=$&half rise=1 targ v(co2) val=$&half rise=1
meas tran h1 trig v(b1) val=$&half rise=1 targ v(xu1.h) val=$&half fall=1
meas tran h2 trig v(b2) val=$&half rise=1 targ v(xu2.h) val=$&half fall=1
meas tran s1 trig v(b1) val=$&half rise=1 targ v(s1) val=$&half fall=1
meas tran s2 trig v(b2) val=$&half rise=1 targ v(s2) val=$&half fall=1

* buffered sum
meas tran d3 trig v(b3) val=$&half rise=1 targ v(co3) val=$&half rise=1
meas tran d4 trig v(b4) val=$&half rise=1 targ v(co4) val=$&half rise=1
meas tran s3 trig v(b3) val=$&half rise=1 targ v(s3) val=$&half fall=1
meas tran s4 trig v(b4) val=$&half rise=1 targ v(s4) val=$&half fall=1

* figures
let case1_b_to_co_1f_ps       = d1*1e12
let case1_b_to_co_300f_ps     = d2*1e12
let case1_b_to_h_1f_ps        = h1*1e12
let case1_b_to_h_300f_ps      = h2*1e12
let case1_b_to_s_1f_ps        = s1*1e12
let case1_b_to_s_300f_ps      = s2*1e12
let case1_co_slowdown         = d2/d1
let case1_fix_b_to_co_1f_ps   = d3*1e12
let case1_fix_b_to_co_300f_ps = d4*1e12
let case1_fix_b_to_s_1f_ps    = s3*1e12
let case1_fix_b_to_s_300f_ps  = s4*1e12
let case1_fix_co_slowdown     = d4/d3
print case1_b_to_co_1f_ps
print case1_b_to_co_300f_ps
print case1_b_to_h_1f_ps
print case1_b_to_h_300f_ps
print case1_b_to_s_1f_ps
print case1_b_to_s_300f_ps
print case1_co_slowdown
print case1_fix_b_to_co_1f_ps
print case1_fix_b_to_co_300f_ps
print case1_fix_b_to_s_1f_ps
print case1_fix_b_to_s_300f_ps
print case1_fix_co_slowdown
.endc

.end
