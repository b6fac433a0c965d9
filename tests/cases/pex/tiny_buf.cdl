* Written for tests/test_pex.py: the schematic of kpex_tiny_buf.spice, in CDL
.SUBCKT tiny_buf
+ A A_N Y Y_N VBN VBP VDD VSS
xload_y
+ Y VBP VDD VDD
+ sg13_lv_pmos
+ w='2u' l='0.13u' ng='1' m='1'
xload_yn
+ Y_N VBP VDD VDD
+ sg13_lv_pmos
+ w='2u' l='0.13u' ng='1' m='1'
xpair_a
+ Y_N A T VSS
+ sg13_lv_nmos
+ w='2u' l='0.13u' ng='1' m='1'
xpair_an
+ Y A_N T VSS
+ sg13_lv_nmos
+ w='2u' l='0.13u' ng='1' m='1'
xtail
+ T VBN VSS VSS
+ sg13_lv_nmos
+ w='4u' l='0.5u' ng='2' m='1'
.ENDS
