* cml_buf sizing sweep on the schematic, a chain of four buffers with an ideal mirror bias
* run: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b benches/buf_sizing.sp
* for ss, change mos_tt to mos_ss, vdd to 1.08 and temp to 125
.param vdd=1.2 sw=0.3 wp=4u wn=6u wt=12u wr=3u vbp=0.36
.temp 25
.lib cornerMOSlv.lib mos_tt

.subckt buf a an y yn vbn vbp vdd vss
xl1 y vbp vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=2
xl2 yn vbp vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=2
xp1 yn a t vss sg13_lv_nmos w={wn} l=0.13u ng=3
xp2 y an t vss sg13_lv_nmos w={wn} l=0.13u ng=3
xt t vbn vss vss sg13_lv_nmos w={wt} l=0.5u ng=6
.ends

vdd vdd 0 {vdd}
iref vdd vbn 50u
xr vbn vbn 0 0 sg13_lv_nmos w={wr} l=0.5u ng=1
vbp vbp 0 {vbp}
va a 0 pulse({vdd} {vdd-sw} 100p 20p 20p 480p 1n)
van an 0 pulse({vdd-sw} {vdd} 100p 20p 20p 480p 1n)
x1 a an y1 y1n vbn vbp vdd 0 buf
x2 y1 y1n y2 y2n vbn vbp vdd 0 buf
x3 y2 y2n y3 y3n vbn vbp vdd 0 buf
x4 y3 y3n y4 y4n vbn vbp vdd 0 buf

.control
set num_threads=1
tran 0.5p 1.6n
let d2 = v(y2) - v(y2n)
let d3 = v(y3) - v(y3n)
meas tran fall_ps trig d2 val=0 fall=1 targ d3 val=0 fall=1
meas tran rise_ps trig d2 val=0 rise=1 targ d3 val=0 rise=1
meas tran high find v(y2) at=1.05n
meas tran low find v(y2n) at=1.05n
let swing = high - low
let delay_fall = fall_ps * 1e12
let delay_rise = rise_ps * 1e12
print swing delay_fall delay_rise
.endc
.end
