wucml demo1: cml_demo1 chain of buffers and the AND2 gate, swing, delay and the skew of each routed pair
* The run starts from the DC operating point with IN low. IN rises at {hold} and falls {hold} later,
* so the rising edge leaves a settled state and the falling edge one held for {hold}. The input
* reaches the block through two cml_buf in series, and the block's output drives a cml_buf that
* drives another, as in a chain.
.param hold=2n
.param edge=20p
.param low={vdd - 0.3}
.csparam hold={hold}
* A 2 ps step reads every figure within 0.01 ps of a 1 ps step, in half the time.
.tran 2p {2 * hold + 1n}

* SUPPLY AND BIAS; the block has its own cml_bias, the driver and load share another
vdd vdd 0 {vdd}
iref vdd iref 50u
iref_ext vdd iref_ext 50u
xbias iref_ext vbn vbp vdd 0 cml_bias

* DRIVER, BLOCK AND LOAD
va a 0 pwl(0 {low} {hold} {low} {hold + edge} {vdd} {2 * hold} {vdd} {2 * hold + edge} {low})
va_n a_n 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} {low} {2 * hold} {low} {2 * hold + edge} {vdd})
xfirst a a_n mid mid_n vbn vbp vdd 0 cml_buf
xsecond mid mid_n in in_n vbn vbp vdd 0 cml_buf
ven en 0 {vdd}
ven_n en_n 0 {low}
xdemo in in_n en en_n out out_n iref vdd 0 cml_demo1
xload out out_n z z_n vbn vbp vdd 0 cml_buf
xnext z z_n w w_n vbn vbp vdd 0 cml_buf

.control
set num_threads=1
run

* SETTLED OUTPUT LEVELS, JUST BEFORE EACH EDGE
let before_rise = hold - 20p
let before_fall = 2 * hold - 20p
meas tran out_low find v(out) at=$&before_rise
meas tran out_n_high find v(out_n) at=$&before_rise
meas tran out_high find v(out) at=$&before_fall
meas tran out_n_low find v(out_n) at=$&before_fall
let swing_out = out_high - out_low
let swing_out_n = out_n_high - out_n_low
echo "swing_v = $&swing_out"
echo "swing_v = $&swing_out_n"

* CHAIN DELAY; the chain has 12 buffers and the AND2 gate, enabled
let input = v(in) - v(in_n)
let output = v(out) - v(out_n)
meas tran rise trig input val=0 rise=1 targ output val=0 rise=1
meas tran fall trig input val=0 fall=1 targ output val=0 fall=1
let fall_ps = 1e12 * fall
let rise_ps = 1e12 * rise
let stage_fall_ps = fall_ps / 13
let stage_rise_ps = rise_ps / 13
echo "chain_delay_ps = $&fall_ps"
echo "chain_delay_ps = $&rise_ps"
echo "stage_delay_ps = $&stage_fall_ps"
echo "stage_delay_ps = $&stage_rise_ps"

* PAIR SKEW
* A wire's lag behind its partner, each at its own mid level, changes sign between the edges where
* it comes from the cell's rise and fall, and keeps it where it comes from the wires. Half the sum
* of the two edges' lags is the routing's part, half the difference the cell's.
foreach net xdemo.n1 xdemo.n2 xdemo.n3 xdemo.n4 xdemo.gated xdemo.n5 xdemo.n6 xdemo.n7 xdemo.n8 xdemo.n9 xdemo.n10 xdemo.n11 out
    let true = v($net)
    let inverted = v({$net}_n)
    meas tran true_high max true
    meas tran true_low min true
    meas tran inverted_high max inverted
    meas tran inverted_low min inverted
    let true_mid = (true_high + true_low) / 2
    let inverted_mid = (inverted_high + inverted_low) / 2
    meas tran true_rise when true=$&true_mid rise=1
    meas tran inverted_fall when inverted=$&inverted_mid fall=1
    meas tran true_fall when true=$&true_mid fall=1
    meas tran inverted_rise when inverted=$&inverted_mid rise=1
    let lag_rise = 1e12 * (true_rise - inverted_fall)
    let lag_fall = 1e12 * (true_fall - inverted_rise)
    let wires = (lag_rise + lag_fall) / 2
    let cell = (lag_fall - lag_rise) / 2
    let skew = abs(wires)
    echo "pair $net: true wire later by $&wires ps from the wires, rising earlier than falling by $&cell ps"
    echo "skew_ps = $&skew"
end
.endc
.end
