wucml buf: cml_buf swing, tail current and delay, driving one cml_buf, fed by cml_bias
.tran 1p 3.2n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vbp vdd 0 cml_bias

* DRIVER, DEVICE UNDER TEST AND LOAD
va a 0 pulse({vdd} {vdd - 0.3} 1n 20p 20p 480p 1n)
va_n a_n 0 pulse({vdd - 0.3} {vdd} 1n 20p 20p 480p 1n)
xdrive a a_n b b_n vbn vbp vdd 0 cml_buf
vdut vdd vdd_dut 0
xdut b b_n y y_n vbn vbp vdd_dut 0 cml_buf
xload y y_n z z_n vbn vbp vdd 0 cml_buf

* REFERENCE TAIL AT THE THREE-DEVICE TAIL NODE
vref tail_ref 0 {vdd - 0.83}
xref tail_ref vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

.control
set num_threads=1
run

* SETTLED LEVELS, A LOW THEN A HIGH
meas tran y_low find v(y) at=2.48n
meas tran y_n_high find v(y_n) at=2.48n
meas tran tail_low find i(vdut) at=2.48n
meas tran ref_low find i(vref) at=2.48n
meas tran y_high find v(y) at=2.98n
meas tran y_n_low find v(y_n) at=2.98n
meas tran tail_high find i(vdut) at=2.98n
meas tran ref_high find i(vref) at=2.98n
let swing_y = y_high - y_low
let swing_y_n = y_n_high - y_n_low
let tail_low_ua = 1e6 * tail_low
let tail_high_ua = 1e6 * tail_high
let match_low = 100 * abs(tail_low + ref_low) / -ref_low
let match_high = 100 * abs(tail_high + ref_high) / -ref_high
echo "swing_v = $&swing_y"
echo "swing_v = $&swing_y_n"
echo "tail_ua = $&tail_low_ua"
echo "tail_ua = $&tail_high_ua"
echo "tail_match_pct = $&match_low"
echo "tail_match_pct = $&match_high"

* DELAY, SECOND PERIOD
let input = v(b) - v(b_n)
let output = v(y) - v(y_n)
meas tran fall trig input val=0 fall=2 targ output val=0 fall=2
meas tran rise trig input val=0 rise=2 targ output val=0 rise=2
let fall_ps = 1e12 * fall
let rise_ps = 1e12 * rise
echo "delay_ps = $&fall_ps"
echo "delay_ps = $&rise_ps"
.endc
.end
