sprat review case 4: chain of four muxes against four single stages
* ------------------------------------------------------------------------------
* case4_mux_chain.sp: D0-to-Y chain delay against summed stages
* ------------------------------------------------------------------------------

* corner
.lib cornerMOSlv.lib mos_tt
.param supply = 1.20
.temp 25

.include sg13g2_stdcell.spice
.include sprat_cells.sp

* supplies and stimulus
VDD  vdd 0 {supply}
VIN  in  0 pwl(0 {supply} 1n {supply} 1.05n 0 5n 0 5.05n {supply})

* chain, S = 0 and D1 = 0 in every stage
XD0 d0 in vdd 0 sg13g2_inv_1
XM1 d0 0 0 y1 vdd 0 sprat_mux2_tg_1
XM2 y1 0 0 y2 vdd 0 sprat_mux2_tg_1
XM3 y2 0 0 y3 vdd 0 sprat_mux2_tg_1
XM4 y3 0 0 y4 vdd 0 sprat_mux2_tg_1
XL4 l4 y4 vdd 0 sg13g2_inv_1

* one stage loaded by one mux D0, its Y left open
XDA da in vdd 0 sg13g2_inv_1
XMA da 0 0 ya vdd 0 sprat_mux2_tg_1
XLA ya 0 0 la vdd 0 sprat_mux2_tg_1

* one stage loaded by one sg13g2_inv_1, as the last in the chain
XDB db in vdd 0 sg13g2_inv_1
XMB db 0 0 yb vdd 0 sprat_mux2_tg_1
XLB lb yb vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 9n
let half = 0.5*vecmax(v(vdd))

* rising edge at the driver output
meas tran r1 trig v(d0) val=$&half rise=1 targ v(y1) val=$&half rise=1
meas tran r2 trig v(d0) val=$&half rise=1 targ v(y2) val=$&half rise=1
meas tran r3 trig v(d0) val=$&half rise=1 targ v(y3) val=$&half rise=1
meas tran r4 trig v(d0) val=$&half rise=1 targ v(y4) val=$&half rise=1
meas tran ra trig v(da) val=$&half rise=1 targ v(ya) val=$&half rise=1
meas tran rb trig v(db) val=$&half rise=1 targ v(yb) val=$&half rise=1

* falling edge at the driver output
meas tran f1 trig v(d0) val=$&half fall=1 targ v(y1) val=$&half fall=1
meas tran f2 trig v(d0) val=$&half fall=1 targ v(y2) val=$&half fall=1
meas tran f3 trig v(d0) val=$&half fall=1 targ v(y3) val=$&half fall=1
meas tran f4 trig v(d0) val=$&half fall=1 targ v(y4) val=$&half fall=1
meas tran fa trig v(da) val=$&half fall=1 targ v(ya) val=$&half fall=1
meas tran fb trig v(db) val=$&half fall=1 targ v(yb) val=$&half fall=1

* figures
let case4_chain_y1_rise_ps        = r1*1e12
let case4_chain_y2_rise_ps        = r2*1e12
let case4_chain_y3_rise_ps        = r3*1e12
let case4_chain_y4_rise_ps        = r4*1e12
let case4_single_mux_load_rise_ps = ra*1e12
let case4_single_inv_load_rise_ps = rb*1e12
let case4_sum_rise_ps             = 4*ra*1e12
let case4_sum_inv_last_rise_ps    = (3*ra+rb)*1e12
let case4_chain_over_sum_rise     = r4/(4*ra)
let case4_chain_y1_fall_ps        = f1*1e12
let case4_chain_y2_fall_ps        = f2*1e12
let case4_chain_y3_fall_ps        = f3*1e12
let case4_chain_y4_fall_ps        = f4*1e12
let case4_single_mux_load_fall_ps = fa*1e12
let case4_single_inv_load_fall_ps = fb*1e12
let case4_sum_fall_ps             = 4*fa*1e12
let case4_sum_inv_last_fall_ps    = (3*fa+fb)*1e12
let case4_chain_over_sum_fall     = f4/(4*fa)
print case4_chain_y1_rise_ps
print case4_chain_y2_rise_ps
print case4_chain_y3_rise_ps
print case4_chain_y4_rise_ps
print case4_single_mux_load_rise_ps
print case4_single_inv_load_rise_ps
print case4_sum_rise_ps
print case4_sum_inv_last_rise_ps
print case4_chain_over_sum_rise
print case4_chain_y1_fall_ps
print case4_chain_y2_fall_ps
print case4_chain_y3_fall_ps
print case4_chain_y4_fall_ps
print case4_single_mux_load_fall_ps
print case4_single_inv_load_fall_ps
print case4_sum_fall_ps
print case4_sum_inv_last_fall_ps
print case4_chain_over_sum_fall
.endc

.end
