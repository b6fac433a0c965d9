wucml and2: cml_and2 swing, tail current and both arcs, driving one cml_buf, fed by cml_bias
* A and B reach the cell through cml_buf drivers. Over each 4 ns period the states run
* AB = 00, 01, 11, 10, 10, 11, 01, 00; B toggles with A high (lower arc) and A toggles with B high
* (upper arc). Figures come from the second period, and wucml.char.arcs picks the worst arcs.
.tran 1p 7.6n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vbp vdd 0 cml_bias

* SOURCES THROUGH CML_BUF DRIVERS
va a0 0 pulse({vdd - 0.3} {vdd} 1n 20p 20p 1.98n 4n)
va_n a0_n 0 pulse({vdd} {vdd - 0.3} 1n 20p 20p 1.98n 4n)
vb b0 0 pulse({vdd - 0.3} {vdd} 0.5n 20p 20p 0.98n 2n)
vb_n b0_n 0 pulse({vdd} {vdd - 0.3} 0.5n 20p 20p 0.98n 2n)
xdrive_a a0 a0_n a a_n vbn vbp vdd 0 cml_buf
xdrive_b b0 b0_n b b_n vbn vbp vdd 0 cml_buf

* DEVICE UNDER TEST AND ONE CML_BUF LOAD
xdut a a_n b b_n y y_n vbn vbp vdd 0 cml_and2
vload vdd vdd_load 0
xload y y_n z z_n vbn vbp vdd_load 0 cml_buf

* TAIL REPLICA AT THE CELL'S TAIL NODE
etail tail_copy 0 xdut.t 0 1
xtail tail_copy vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

.control
set num_threads=1
run

* STATIC STATES
let out = v(y) - v(y_n)
foreach state 00 01 11 10
  if $state eq 00
    let at = 4.45n
  end
  if $state eq 01
    let at = 4.95n
  end
  if $state eq 11
    let at = 5.45n
  end
  if $state eq 10
    let at = 5.95n
  end
  meas tran level find out at=$&at
  meas tran tail find i(etail) at=$&at
  meas tran buffer find i(vload) at=$&at
  meas tran node find v(xdut.t) at=$&at
  let swing = abs(level)
  let tail_ua = -1e6 * tail
  let match = 100 * abs(tail_ua - 1e6 * buffer) / (1e6 * buffer)
  echo "state AB $state"
  echo "swing_v = $&swing"
  echo "tail_ua = $&tail_ua"
  echo "tail_match_pct = $&match"
  echo "tail_node_v = $&node"
  unlet at level tail buffer node swing tail_ua match
end

* ARCS, SECOND PERIOD
let input_a = v(a) - v(a_n)
let input_b = v(b) - v(b_n)
meas tran lower_fall trig input_b val=0 fall=1 td=4.1n targ out val=0 fall=1 td=4.1n
meas tran lower_rise trig input_b val=0 rise=2 td=4.1n targ out val=0 rise=2 td=4.1n
meas tran upper_rise trig input_a val=0 rise=1 td=4.1n targ out val=0 rise=1 td=4.1n
meas tran upper_fall trig input_a val=0 fall=1 td=4.1n targ out val=0 fall=2 td=4.1n
let lower_fall_ps = 1e12 * lower_fall
let lower_rise_ps = 1e12 * lower_rise
let upper_rise_ps = 1e12 * upper_rise
let upper_fall_ps = 1e12 * upper_fall
echo "arc lower B fall side A:1 $&lower_fall_ps ps"
echo "arc lower B rise side A:1 $&lower_rise_ps ps"
echo "arc upper A rise side B:1 $&upper_rise_ps ps"
echo "arc upper A fall side B:1 $&upper_fall_ps ps"
.endc
.end
