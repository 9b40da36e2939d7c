* ------------------------------------------------------------------------------
* sprat_fa_mirror_1.cdl: 28T mirror full adder, sized by the adder study
* ------------------------------------------------------------------------------
* written by python -m sprat.sizing --cdl mirror28-kie sprat_fa_mirror_1
* (28 transistors, candidate mirror28-kie)
.SUBCKT sprat_fa_mirror_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* carry stage CO_N
MP0 P1 A VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP1 P1 B VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP2 CO_N CI P1 VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP3 P2 A VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP4 CO_N B P2 VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN0 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN1 N1 B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 CO_N CI N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 N2 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 CO_N B N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1

* sum stage S_N
MP5 P3 A VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP6 P3 B VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP7 P3 CI VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP8 S_N CO_N P3 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP9 P4 A VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP10 P5 B P4 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP11 S_N CI P5 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN5 N3 A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN6 N3 B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN7 N3 CI VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN8 S_N CO_N N3 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN9 N4 A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN10 N5 B N4 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN11 S_N CI N5 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1

* output inverters
MN12 CO CO_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP12 CO CO_N VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN13 S S_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP13 S S_N VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
