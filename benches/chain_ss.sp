wucml chain of eight cml_buf fed by cml_bias, schematic, ss
* run from benches/ after make build: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && ngspice -b chain_ss.sp
.param vdd=1.08
.temp 125
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include chain.inc
.end
