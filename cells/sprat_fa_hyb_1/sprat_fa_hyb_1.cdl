* ------------------------------------------------------------------------------
* sprat_fa_hyb_1.cdl: hybrid full adder, sized by the adder study
* ------------------------------------------------------------------------------
* written by python -m sprat.sizing --cdl hyb22-dcdace sprat_fa_hyb_1
* (22 transistors, candidate hyb22-dcdace)
.SUBCKT sprat_fa_hyb_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* input inverters
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1 B_N B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP1 B_N B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* H = B ? A : A_N
MN2 H B A VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP2 H B_N A VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN3 H B_N A_N VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP3 H B A_N VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN4 H_N H VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 H_N H VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN5 CI_N CI VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 CI_N CI VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* sum mux S_N = CI ? H_N : H, and the S inverter
MN6 S_N CI_N H VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP6 S_N CI H VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN7 S_N CI H_N VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP7 S_N CI_N H_N VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN8 S S_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8 S S_N VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1

* carry mux CO = H ? A : CI
MN9 CO H A VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP9 CO H_N A VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN10 CO H_N CI VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP10 CO H CI VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
.ENDS
