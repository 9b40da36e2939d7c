* ------------------------------------------------------------------------------
* sprat_mux2_tg_1.cdl: transmission-gate 2:1 mux, Y = S ? D1 : D0
* ------------------------------------------------------------------------------
.SUBCKT sprat_mux2_tg_1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B

* select inverter
MN0 S_N S VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 S_N S VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1

* D0 gate, open at S = 0
MN1 Y S_N D0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 Y S D0 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1

* D1 gate, open at S = 1
MN2 Y S D1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 Y S_N D1 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
.ENDS
