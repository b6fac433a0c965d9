wucml buf: cml_buf swing, tail current and delay, in a chain of cml_buf, fed by cml_bias
* The run starts from the DC operating point with A low. A rises at {hold} and falls {hold} later,
* so the rising edge leaves a settled state and the falling edge one held for {hold}. A reaches the
* buffer under test through two cml_buf in series, and its output drives a cml_buf that drives
* another, as in a chain.
.param hold=1n
.param edge=20p
.param low={vdd - 0.3}
.csparam hold={hold}
* A 2 ps step reads every figure within 0.01 ps of a 1 ps step, in half the time.
.tran 2p {2 * hold + 0.6n}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vbp vdd 0 cml_bias

* DRIVER, DEVICE UNDER TEST AND LOAD
va a 0 pwl(0 {low} {hold} {low} {hold + edge} {vdd} {2 * hold} {vdd} {2 * hold + edge} {low})
va_n a_n 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} {low} {2 * hold} {low} {2 * hold + edge} {vdd})
xfirst a a_n mid mid_n vbn vbp vdd 0 cml_buf
xsecond mid mid_n b b_n vbn vbp vdd 0 cml_buf
vdut vdd vdd_dut 0
xdut b b_n y y_n vbn vbp vdd_dut 0 cml_buf
xload y y_n z z_n vbn vbp vdd 0 cml_buf
xnext z z_n w w_n vbn vbp vdd 0 cml_buf

* REFERENCE TAIL AT THE THREE-DEVICE TAIL NODE
vref tail_ref 0 {vdd - 0.83}
xref tail_ref vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

.control
set num_threads=1
run

* SETTLED LEVELS, JUST BEFORE EACH EDGE
let before_rise = hold - 20p
let before_fall = 2 * hold - 20p
meas tran y_low find v(y) at=$&before_rise
meas tran y_n_high find v(y_n) at=$&before_rise
meas tran tail_low find i(vdut) at=$&before_rise
meas tran ref_low find i(vref) at=$&before_rise
meas tran y_high find v(y) at=$&before_fall
meas tran y_n_low find v(y_n) at=$&before_fall
meas tran tail_high find i(vdut) at=$&before_fall
meas tran ref_high find i(vref) at=$&before_fall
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

* DELAY
let input = v(b) - v(b_n)
let output = v(y) - v(y_n)
meas tran fall trig input val=0 fall=1 targ output val=0 fall=1
meas tran rise trig input val=0 rise=1 targ output val=0 rise=1
let fall_ps = 1e12 * fall
let rise_ps = 1e12 * rise
echo "delay_ps = $&fall_ps"
echo "delay_ps = $&rise_ps"
.endc
.end
