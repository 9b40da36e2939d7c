* ------------------------------------------------------------------------------
* sprat_ha_1.cdl: half adder, sized by the adder study
* ------------------------------------------------------------------------------
* written by python -m sprat.sizing --cdl ha16s-ff sprat_ha_1
* (16 transistors, candidate ha16s-ff)
.SUBCKT sprat_ha_1 A B S CO VDD VSS
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B

* N1 = NOR(A, B)
MN0 N1 A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MN1 N1 B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 P1 A VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1
MP1 N1 B P1 VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1

* S = !(A & B | N1)
MN2 N2 A VSS VSS sg13_lv_nmos m=1 w=1.1u l=0.13u ng=1
MN3 S B N2 VSS sg13_lv_nmos m=1 w=1.1u l=0.13u ng=1
MN4 S N1 VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP2 P2 A VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1
MP3 P2 B VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1
MP4 S N1 P2 VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1

* CO_N = NAND(A, B), and the CO inverter
MN5 N3 A VSS VSS sg13_lv_nmos m=1 w=1.1u l=0.13u ng=1
MN6 CO_N B N3 VSS sg13_lv_nmos m=1 w=1.1u l=0.13u ng=1
MP5 CO_N A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP6 CO_N B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN7 CO CO_N VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP7 CO CO_N VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
