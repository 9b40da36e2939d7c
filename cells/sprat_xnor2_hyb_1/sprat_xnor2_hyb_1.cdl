* ------------------------------------------------------------------------------
* sprat_xnor2_hyb_1.cdl: hybrid XNOR, Y = B ? A : A_N
* ------------------------------------------------------------------------------
.SUBCKT sprat_xnor2_hyb_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* static CMOS inverters
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 B_N B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP1 B_N B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1

* GDI cell on B, bodies on the rails
MN2 Y B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 Y B A_N VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1

* complements on B_N, closing each GDI device into a transmission gate
MP3 Y B_N A VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN3 Y B_N A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
