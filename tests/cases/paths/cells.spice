* made-up extraction
.subckt cml_buf A A_N Y Y_N VBN VBP VDD VSS
X0 t A_N Y VSS sg13_lv_nmos w=2u l=0.13u
C0 A VSS 1e-15
C1 Y VSS 2e-15
C2 Y_N VSS 2.5f
C3 A_N t 0.5e-15
.ends cml_buf
.subckt cml_demo1 IN IN_N OUT OUT_N VDD VSS
C0 IN VSS 1.5e-15
C1 IN_N VSS 1.5e-15
C2 n1 VSS 4e-15
C3 n1 n1_n 1e-15
C4 n1_n VSS 3e-15
C5 OUT VSS 3.5e-15
C6 OUT_N VSS 1e-15
C7 VDD VDD 9e-15
.ends cml_demo1
