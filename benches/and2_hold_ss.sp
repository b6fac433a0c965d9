wucml and2 hold: the lower arc's rising edge after B was held low for 0.5 to 32 ns, extracted, ss
* run from benches/ after signoff extract signoff/wucml.toml cml_bias cml_buf cml_and2:
* cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && ngspice -b and2_hold_ss.sp
.param vdd=1.08
.temp 125
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include and2_hold.inc
.end
