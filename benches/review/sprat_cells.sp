* ------------------------------------------------------------------------------
* sprat_cells.sp: schematic subcircuits for the review decks
* ------------------------------------------------------------------------------

* Same devices as cells/*/*.cdl, with the kit's X prefix.

.subckt sprat_mux2_tg_1 D0 D1 S Y VDD VSS
* select inverter
XMN0 S_N S   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP0 S_N S   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* D0 gate, open at S = 0
XMN1 Y   S_N D0  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Y   S   D0  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* D1 gate, open at S = 1
XMN2 Y   S   D1  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Y   S_N D1  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends

.subckt sprat_xnor2_hyb_1 A B Y VDD VSS
* static CMOS inverters
XMN0 A_N A   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP0 A_N A   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN1 B_N B   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 B_N B   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* GDI cell on B
XMN2 Y   B   A   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Y   B   A_N VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* complements on B_N
XMP3 Y   B_N A   VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN3 Y   B_N A_N VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt sprat_fa_hyb_1 A B CI S CO VDD VSS
* H and H_N
XH   A   B   H   VDD VSS sprat_xnor2_hyb_1
XMN0 H_N H   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP0 H_N H   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* CI inverter
XMN1 CI_N CI VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 CI_N CI VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* sum mux, S = CI ? H : H_N
XMN2 S   CI_N H_N VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 S   CI   H_N VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 S   CI   H   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 S   CI_N H   VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* carry mux, CO = H ? A : CI
XMN4 CO  H    A   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 CO  H_N  A   VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN5 CO  H_N  CI  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP5 CO  H    CI  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* Fix proposed in case 1: the sum mux selects the complement and an
* inverter drives S, so the load on S never reaches H or H_N.
.subckt sprat_fa_hyb_buf A B CI S CO VDD VSS
* H and H_N
XH   A   B   H   VDD VSS sprat_xnor2_hyb_1
XMN0 H_N H   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP0 H_N H   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* CI inverter
XMN1 CI_N CI VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 CI_N CI VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* sum mux, S_N = CI ? H_N : H
XMN2 S_N CI_N H   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 S_N CI   H   VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 S_N CI   H_N VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 S_N CI_N H_N VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* output inverter, sized as sg13g2_inv_1
XMN6 S   S_N  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 S   S_N  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* carry mux, CO = H ? A : CI
XMN4 CO  H    A   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 CO  H_N  A   VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN5 CO  H_N  CI  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP5 CO  H    CI  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* Fault for case 3: the carry gate from A has lost its PMOS.
.subckt sprat_fa_hyb_nopmos A B CI S CO VDD VSS
* H and H_N
XH   A   B   H   VDD VSS sprat_xnor2_hyb_1
XMN0 H_N H   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP0 H_N H   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* CI inverter
XMN1 CI_N CI VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 CI_N CI VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* sum mux, S = CI ? H : H_N
XMN2 S   CI_N H_N VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 S   CI   H_N VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 S   CI   H   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 S   CI_N H   VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* carry mux, NMOS only from A
XMN4 CO  H    A   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN5 CO  H_N  CI  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP5 CO  H    CI  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
