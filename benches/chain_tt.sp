wucml chain of eight cml_buf fed by cml_bias, schematic, tt
* run from benches/ after make build: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && ngspice -b chain_tt.sp
.param vdd=1.2
.temp 25
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include chain.inc
.end
