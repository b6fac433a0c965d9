wucml and2: cml_and2 swing, tail current, both arcs and the glitch with A low, each edge from a settled state, in a chain of cml_buf
* Each edge is timed on a chain of its own that starts from the DC operating point of the state
* before the edge, because the node between the AND2's pairs drifts for tens of ns while B is low
* and the bias loop settles about as slowly after an edge.
* A chain drives A and B through two cml_buf in series, and the AND2 drives a cml_buf that drives
* another. Every chain has its own cml_bias.
*   chain  first AB  edge at {hold}
*   lr     10        B rises, lower arc
*   lf     11        B falls, lower arc
*   ur     01        A rises, upper arc
*   uf     11        A falls, upper arc
*   grise  00        B rises with A low, the output must hold
*   gfall  01        B falls with A low, the output must hold
.param hold=0.1n
.param edge=20p
.param low={vdd - 0.3}
.csparam hold={hold}
* A 2 ps step reads every figure within 0.01 ps of a 1 ps step, in half the time.
.tran 2p {hold + 0.7n}

.subckt drive in in_n out out_n vbn vbp vdd
xfirst in in_n mid mid_n vbn vbp vdd 0 cml_buf
xsecond mid mid_n out out_n vbn vbp vdd 0 cml_buf
.ends

.subckt load in in_n vbn vbp vdd vdd_load
xload in in_n mid mid_n vbn vbp vdd_load 0 cml_buf
xnext mid mid_n out out_n vbn vbp vdd 0 cml_buf
.ends

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {low}
vrise rise 0 pwl(0 {low} {hold} {low} {hold + edge} {vdd})
vfall fall 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} {low})

* CHAIN LR
iref_lr vdd iref_lr 50u
xbias_lr iref_lr vbn_lr vbp_lr vdd 0 cml_bias
xa_lr high low a_lr a_n_lr vbn_lr vbp_lr vdd drive
xb_lr rise fall b_lr b_n_lr vbn_lr vbp_lr vdd drive
xdut_lr a_lr a_n_lr b_lr b_n_lr y_lr y_n_lr vbn_lr vbp_lr vdd 0 cml_and2
vload_lr vdd vdd_load_lr 0
xload_lr y_lr y_n_lr vbn_lr vbp_lr vdd vdd_load_lr load
etail_lr tail_lr 0 xdut_lr.t 0 1
xtail_lr tail_lr vbn_lr 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* CHAIN LF
iref_lf vdd iref_lf 50u
xbias_lf iref_lf vbn_lf vbp_lf vdd 0 cml_bias
xa_lf high low a_lf a_n_lf vbn_lf vbp_lf vdd drive
xb_lf fall rise b_lf b_n_lf vbn_lf vbp_lf vdd drive
xdut_lf a_lf a_n_lf b_lf b_n_lf y_lf y_n_lf vbn_lf vbp_lf vdd 0 cml_and2
vload_lf vdd vdd_load_lf 0
xload_lf y_lf y_n_lf vbn_lf vbp_lf vdd vdd_load_lf load
etail_lf tail_lf 0 xdut_lf.t 0 1
xtail_lf tail_lf vbn_lf 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* CHAIN UR
iref_ur vdd iref_ur 50u
xbias_ur iref_ur vbn_ur vbp_ur vdd 0 cml_bias
xa_ur rise fall a_ur a_n_ur vbn_ur vbp_ur vdd drive
xb_ur high low b_ur b_n_ur vbn_ur vbp_ur vdd drive
xdut_ur a_ur a_n_ur b_ur b_n_ur y_ur y_n_ur vbn_ur vbp_ur vdd 0 cml_and2
vload_ur vdd vdd_load_ur 0
xload_ur y_ur y_n_ur vbn_ur vbp_ur vdd vdd_load_ur load
etail_ur tail_ur 0 xdut_ur.t 0 1
xtail_ur tail_ur vbn_ur 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* CHAIN UF
iref_uf vdd iref_uf 50u
xbias_uf iref_uf vbn_uf vbp_uf vdd 0 cml_bias
xa_uf fall rise a_uf a_n_uf vbn_uf vbp_uf vdd drive
xb_uf high low b_uf b_n_uf vbn_uf vbp_uf vdd drive
xdut_uf a_uf a_n_uf b_uf b_n_uf y_uf y_n_uf vbn_uf vbp_uf vdd 0 cml_and2
xload_uf y_uf y_n_uf vbn_uf vbp_uf vdd vdd load

* CHAIN GRISE
iref_grise vdd iref_grise 50u
xbias_grise iref_grise vbn_grise vbp_grise vdd 0 cml_bias
xa_grise low high a_grise a_n_grise vbn_grise vbp_grise vdd drive
xb_grise rise fall b_grise b_n_grise vbn_grise vbp_grise vdd drive
xdut_grise a_grise a_n_grise b_grise b_n_grise y_grise y_n_grise vbn_grise vbp_grise vdd 0 cml_and2
vload_grise vdd vdd_load_grise 0
xload_grise y_grise y_n_grise vbn_grise vbp_grise vdd vdd_load_grise load
etail_grise tail_grise 0 xdut_grise.t 0 1
xtail_grise tail_grise vbn_grise 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* CHAIN GFALL
iref_gfall vdd iref_gfall 50u
xbias_gfall iref_gfall vbn_gfall vbp_gfall vdd 0 cml_bias
xa_gfall low high a_gfall a_n_gfall vbn_gfall vbp_gfall vdd drive
xb_gfall fall rise b_gfall b_n_gfall vbn_gfall vbp_gfall vdd drive
xdut_gfall a_gfall a_n_gfall b_gfall b_n_gfall y_gfall y_n_gfall vbn_gfall vbp_gfall vdd 0 cml_and2
xload_gfall y_gfall y_n_gfall vbn_gfall vbp_gfall vdd vdd load

.control
set num_threads=1
run
let before = hold - 20p

* SETTLED STATES, JUST BEFORE THE EDGE
foreach label 00 01 11 10
  if $label eq 00
    set chain = grise
  end
  if $label eq 01
    set chain = ur
  end
  if $label eq 11
    set chain = lf
  end
  if $label eq 10
    set chain = lr
  end
  unlet out level tail buffer node swing tail_ua match
  let out = v(y_$chain) - v(y_n_$chain)
  meas tran level find out at=$&before
  meas tran tail find i(etail_$chain) at=$&before
  meas tran buffer find i(vload_$chain) at=$&before
  meas tran node find v(xdut_{$chain}.t) at=$&before
  let swing = abs(level)
  let tail_ua = -1e6 * tail
  let match = 100 * abs(tail_ua - 1e6 * buffer) / (1e6 * buffer)
  echo "state AB $label"
  echo "swing_v = $&swing"
  echo "tail_ua = $&tail_ua"
  echo "tail_match_pct = $&match"
  echo "tail_node_v = $&node"
end

* ARCS
let in_lr = v(b_lr) - v(b_n_lr)
let in_lf = v(b_lf) - v(b_n_lf)
let in_ur = v(a_ur) - v(a_n_ur)
let in_uf = v(a_uf) - v(a_n_uf)
let out_lr = v(y_lr) - v(y_n_lr)
let out_lf = v(y_lf) - v(y_n_lf)
let out_ur = v(y_ur) - v(y_n_ur)
let out_uf = v(y_uf) - v(y_n_uf)
meas tran lower_rise trig in_lr val=0 rise=1 targ out_lr val=0 rise=1
meas tran lower_fall trig in_lf val=0 fall=1 targ out_lf val=0 fall=1
meas tran upper_rise trig in_ur val=0 rise=1 targ out_ur val=0 rise=1
meas tran upper_fall trig in_uf val=0 fall=1 targ out_uf val=0 fall=1
let lower_rise_ps = 1e12 * lower_rise
let lower_fall_ps = 1e12 * lower_fall
let upper_rise_ps = 1e12 * upper_rise
let upper_fall_ps = 1e12 * upper_fall
echo "arc lower B rise side A:1 $&lower_rise_ps ps"
echo "arc lower B fall side A:1 $&lower_fall_ps ps"
echo "arc upper A rise side B:1 $&upper_rise_ps ps"
echo "arc upper A fall side B:1 $&upper_fall_ps ps"

* GLITCH WITH A LOW
* Y must stay low, so the nearest approach of Y - Y_N to zero after the edge is the margin left.
foreach edge rise fall
  unlet out start nearest moved margin
  let out = v(y_g{$edge}) - v(y_n_g{$edge})
  meas tran start find out at=$&before
  meas tran nearest max out from=$&hold
  let moved = nearest - start
  let margin = -nearest
  echo "glitch B $edge side A:0: Y - Y_N from $&start V, nearest zero $&nearest V"
  echo "glitch_v = $&moved"
  echo "glitch_margin_v = $&margin"
end
* END GLITCH WITH A LOW
.endc
.end
