wucml kprime: square-law k' and VTH of sg13_lv_nmos and sg13_lv_pmos
* Two-point fit of sqrt(ID) against VGS at VDS = 0.6 V, in the convention
* ID = k (VGS - VTH)^2, so kprime is k at W/L = 1. The fit currents are the
* nominal cml_buf currents scaled to W = 10 um: the pair at half and full tail,
* the tail at 0.7 and 1.4 times its own. Each PMOS is fitted at 0.7 and 1.4
* times its saturation current at the load's 0.5 V overdrive.
* Written for tt at 25 C. For ss, use section mos_ss and .temp 125.

.lib cornerMOSlv.lib mos_tt
.temp 25

* GATE DRIVE
vg g 0 0
ep gp 0 g 0 -1

* DEVICES, SOURCE AND BULK AT GROUND
vn130 dn130 0 0.6
xn130 dn130 g 0 0 sg13_lv_nmos w=10u l=0.13u
vn500 dn500 0 0.6
xn500 dn500 g 0 0 sg13_lv_nmos w=10u l=0.5u
vp130 dp130 0 -0.6
xp130 dp130 gp 0 0 sg13_lv_pmos w=10u l=0.13u
vp500 dp500 0 -0.6
xp500 dp500 gp 0 0 sg13_lv_pmos w=10u l=0.5u

.dc vg 0 1.2 1m

* NMOS, L = 0.13 UM
.meas dc va_n130 when i(vn130)=-75e-6
.meas dc vb_n130 when i(vn130)=-150e-6
.meas dc slope_n130 param='(sqrt(150e-6)-sqrt(75e-6))/(vb_n130-va_n130)'
.meas dc nmos_130_kprime param='slope_n130*slope_n130*0.13/10'
.meas dc nmos_130_vth param='va_n130-sqrt(75e-6)/slope_n130'

* NMOS, L = 0.5 UM
.meas dc va_n500 when i(vn500)=-75e-6
.meas dc vb_n500 when i(vn500)=-150e-6
.meas dc slope_n500 param='(sqrt(150e-6)-sqrt(75e-6))/(vb_n500-va_n500)'
.meas dc nmos_500_kprime param='slope_n500*slope_n500*0.5/10'
.meas dc nmos_500_vth param='va_n500-sqrt(75e-6)/slope_n500'

* PMOS, L = 0.13 UM
.meas dc va_p130 when i(vp130)=470e-6
.meas dc vb_p130 when i(vp130)=940e-6
.meas dc slope_p130 param='(sqrt(940e-6)-sqrt(470e-6))/(vb_p130-va_p130)'
.meas dc pmos_130_kprime param='slope_p130*slope_p130*0.13/10'
.meas dc pmos_130_vth param='va_p130-sqrt(470e-6)/slope_p130'

* PMOS, L = 0.5 UM
.meas dc va_p500 when i(vp500)=120e-6
.meas dc vb_p500 when i(vp500)=240e-6
.meas dc slope_p500 param='(sqrt(240e-6)-sqrt(120e-6))/(vb_p500-va_p500)'
.meas dc pmos_500_kprime param='slope_p500*slope_p500*0.5/10'
.meas dc pmos_500_vth param='va_p500-sqrt(120e-6)/slope_p500'

.end
