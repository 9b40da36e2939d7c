sprat review case 3: carry gate without PMOS, Gray order against a pair
* ------------------------------------------------------------------------------
* case3_weak_carry.sp: CO levels of an adder missing one PMOS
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

VDD  vdd  0 {supply}

* Gray order 100 101 111 110 010 011 001 000, 5 ns each
VA1  a1_in  0 pwl(0 {supply} 20n {supply} 20.05n 0)
VB1  b1_in  0 pwl(0 0 10n 0 10.05n {supply} 30n {supply} 30.05n 0)
VC1  ci1_in 0 pwl(0 0 5n 0 5.05n {supply} 15n {supply} 15.05n 0 25n 0 25.05n {supply} 35n {supply} 35.05n 0)
XA1 a1_in  a1  vdd 0 drive
XB1 b1_in  b1  vdd 0 drive
XC1 ci1_in ci1 vdd 0 drive
XU1 a1 b1 ci1 s1 co1 vdd 0 sprat_fa_hyb_nopmos
CS1 s1  0 4f
CO1 co1 0 4f

* pair 100 then 110
VA2  a2_in  0 {supply}
VB2  b2_in  0 pwl(0 0 5n 0 5.05n {supply})
VC2  ci2_in 0 0
XA2 a2_in  a2  vdd 0 drive
XB2 b2_in  b2  vdd 0 drive
XC2 ci2_in ci2 vdd 0 drive
XU2 a2 b2 ci2 s2 co2 vdd 0 sprat_fa_hyb_nopmos
CS2 s2  0 4f
CO2 co2 0 4f

.control
set num_threads=1
tran 2p 40n
let supply_v = vecmax(v(vdd))

* CO at the end of each vector
meas tran g100 find v(co1) at=4.99n
meas tran g101 find v(co1) at=9.99n
meas tran g111 find v(co1) at=14.99n
meas tran g110 find v(co1) at=19.99n
meas tran g010 find v(co1) at=24.99n
meas tran g011 find v(co1) at=29.99n
meas tran g001 find v(co1) at=34.99n
meas tran g000 find v(co1) at=39.99n
meas tran p110 find v(co2) at=9.99n

* Shortfall counts only how far CO stays short of its expected rail;
* distance also counts overshoot past the rail of a floating CO.
let short100 = 100*g100*(g100 gt 0)/supply_v
let short101 = 100*(supply_v-g101)*(supply_v gt g101)/supply_v
let short111 = 100*(supply_v-g111)*(supply_v gt g111)/supply_v
let short110 = 100*(supply_v-g110)*(supply_v gt g110)/supply_v
let short010 = 100*g010*(g010 gt 0)/supply_v
let short011 = 100*(supply_v-g011)*(supply_v gt g011)/supply_v
let short001 = 100*g001*(g001 gt 0)/supply_v
let short000 = 100*g000*(g000 gt 0)/supply_v
compose shorts values $&short100 $&short101 $&short111 $&short110 $&short010 $&short011 $&short001 $&short000
let dist100 = 100*abs(g100)/supply_v
let dist101 = 100*abs(supply_v-g101)/supply_v
let dist111 = 100*abs(supply_v-g111)/supply_v
let dist110 = 100*abs(supply_v-g110)/supply_v
let dist010 = 100*abs(g010)/supply_v
let dist011 = 100*abs(supply_v-g011)/supply_v
let dist001 = 100*abs(g001)/supply_v
let dist000 = 100*abs(g000)/supply_v
compose distances values $&dist100 $&dist101 $&dist111 $&dist110 $&dist010 $&dist011 $&dist001 $&dist000

* figures
let case3_supply_v          = supply_v
let case3_gray_co_100_v     = g100
let case3_gray_co_101_v     = g101
let case3_gray_co_111_v     = g111
let case3_gray_co_110_v     = g110
let case3_gray_co_010_v     = g010
let case3_gray_co_011_v     = g011
let case3_gray_co_001_v     = g001
let case3_gray_co_000_v     = g000
let case3_gray_short_pct    = vecmax(shorts)
let case3_gray_distance_pct = vecmax(distances)
let case3_gray_pass         = case3_gray_short_pct le 5
let case3_pair_co_110_v     = p110
let case3_pair_short_pct    = 100*(supply_v-p110)*(supply_v gt p110)/supply_v
let case3_pair_pass         = case3_pair_short_pct le 5
print case3_supply_v
print case3_gray_co_100_v
print case3_gray_co_101_v
print case3_gray_co_111_v
print case3_gray_co_110_v
print case3_gray_co_010_v
print case3_gray_co_011_v
print case3_gray_co_001_v
print case3_gray_co_000_v
print case3_gray_short_pct
print case3_gray_distance_pct
print case3_gray_pass
print case3_pair_co_110_v
print case3_pair_short_pct
print case3_pair_pass
.endc

.end
