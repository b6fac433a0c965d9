wucml paths: pair-crossing delay of whole paths through cml_buf, cml_and2 and cml_demo1, and the slews at their start pins
* Each path and edge has a chain of its own that starts from the DC operating point of the state
* before the edge, with its own cml_bias. Every path starts on the output of the second of two
* lead-in cml_buf and ends on a cml_buf output (the block's OUT) that one more cml_buf loads.
*   path    stages from the start to the end
*   buf6    six cml_buf, in a chain of nine
*   and2_a  cml_and2 from A with B high, then one cml_buf
*   and2_b  cml_and2 from B with A high, then one cml_buf
*   demo1   cml_demo1 enabled, with its own IREF
* The side inputs come through two cml_buf from static levels, as the path's own input does.
.param hold=0.1n
.param edge=20p
.param low={vdd - 0.3}
.csparam hold={hold}
* A 2 ps step reads the and2 bench's delays within 0.01 ps of a 1 ps step.
.tran 2p {hold + 1n}

.subckt lead in in_n out out_n vbn vbp vdd
xfirst in in_n mid mid_n vbn vbp vdd 0 cml_buf
xsecond mid mid_n out out_n vbn vbp vdd 0 cml_buf
.ends

.subckt buf6 in in_n start start_n stop stop_n vbn vbp vdd
xlead in in_n start start_n vbn vbp vdd lead
x3 start start_n n3 n3_n vbn vbp vdd 0 cml_buf
x4 n3 n3_n n4 n4_n vbn vbp vdd 0 cml_buf
x5 n4 n4_n n5 n5_n vbn vbp vdd 0 cml_buf
x6 n5 n5_n n6 n6_n vbn vbp vdd 0 cml_buf
x7 n6 n6_n n7 n7_n vbn vbp vdd 0 cml_buf
x8 n7 n7_n stop stop_n vbn vbp vdd 0 cml_buf
x9 stop stop_n n9 n9_n vbn vbp vdd 0 cml_buf
.ends

.subckt and2_a in in_n side side_n start start_n stop stop_n vbn vbp vdd
xlead in in_n start start_n vbn vbp vdd lead
xside side side_n b b_n vbn vbp vdd lead
xgate start start_n b b_n g g_n vbn vbp vdd 0 cml_and2
xout g g_n stop stop_n vbn vbp vdd 0 cml_buf
xtrail stop stop_n t t_n vbn vbp vdd 0 cml_buf
.ends

.subckt and2_b in in_n side side_n start start_n stop stop_n vbn vbp vdd
xlead in in_n start start_n vbn vbp vdd lead
xside side side_n a a_n vbn vbp vdd lead
xgate a a_n start start_n g g_n vbn vbp vdd 0 cml_and2
xout g g_n stop stop_n vbn vbp vdd 0 cml_buf
xtrail stop stop_n t t_n vbn vbp vdd 0 cml_buf
.ends

.subckt demo1 in in_n start start_n stop stop_n vbn vbp vdd iref en en_n
xlead in in_n start start_n vbn vbp vdd lead
xdemo start start_n en en_n stop stop_n iref vdd 0 cml_demo1
xtrail stop stop_n t t_n vbn vbp vdd 0 cml_buf
.ends

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {low}
vrise rise 0 pwl(0 {low} {hold} {low} {hold + edge} {vdd})
vfall fall 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} {low})

* SIX BUFFERS
iref_buf6_rise vdd iref_buf6_rise 50u
xbias_buf6_rise iref_buf6_rise vbn_buf6_rise vbp_buf6_rise vdd 0 cml_bias
xbuf6_rise rise fall s_buf6_rise s_n_buf6_rise e_buf6_rise e_n_buf6_rise vbn_buf6_rise vbp_buf6_rise vdd buf6
iref_buf6_fall vdd iref_buf6_fall 50u
xbias_buf6_fall iref_buf6_fall vbn_buf6_fall vbp_buf6_fall vdd 0 cml_bias
xbuf6_fall fall rise s_buf6_fall s_n_buf6_fall e_buf6_fall e_n_buf6_fall vbn_buf6_fall vbp_buf6_fall vdd buf6

* AND2 FROM A
iref_and2_a_rise vdd iref_and2_a_rise 50u
xbias_and2_a_rise iref_and2_a_rise vbn_and2_a_rise vbp_and2_a_rise vdd 0 cml_bias
xand2_a_rise rise fall high low s_and2_a_rise s_n_and2_a_rise e_and2_a_rise e_n_and2_a_rise vbn_and2_a_rise vbp_and2_a_rise vdd and2_a
iref_and2_a_fall vdd iref_and2_a_fall 50u
xbias_and2_a_fall iref_and2_a_fall vbn_and2_a_fall vbp_and2_a_fall vdd 0 cml_bias
xand2_a_fall fall rise high low s_and2_a_fall s_n_and2_a_fall e_and2_a_fall e_n_and2_a_fall vbn_and2_a_fall vbp_and2_a_fall vdd and2_a

* AND2 FROM B
iref_and2_b_rise vdd iref_and2_b_rise 50u
xbias_and2_b_rise iref_and2_b_rise vbn_and2_b_rise vbp_and2_b_rise vdd 0 cml_bias
xand2_b_rise rise fall high low s_and2_b_rise s_n_and2_b_rise e_and2_b_rise e_n_and2_b_rise vbn_and2_b_rise vbp_and2_b_rise vdd and2_b
iref_and2_b_fall vdd iref_and2_b_fall 50u
xbias_and2_b_fall iref_and2_b_fall vbn_and2_b_fall vbp_and2_b_fall vdd 0 cml_bias
xand2_b_fall fall rise high low s_and2_b_fall s_n_and2_b_fall e_and2_b_fall e_n_and2_b_fall vbn_and2_b_fall vbp_and2_b_fall vdd and2_b

* DEMONSTRATOR
iref_demo1_rise vdd iref_demo1_rise 50u
iblock_demo1_rise vdd iblock_demo1_rise 50u
xbias_demo1_rise iref_demo1_rise vbn_demo1_rise vbp_demo1_rise vdd 0 cml_bias
xdemo1_rise rise fall s_demo1_rise s_n_demo1_rise e_demo1_rise e_n_demo1_rise vbn_demo1_rise vbp_demo1_rise vdd iblock_demo1_rise high low demo1
iref_demo1_fall vdd iref_demo1_fall 50u
iblock_demo1_fall vdd iblock_demo1_fall 50u
xbias_demo1_fall iref_demo1_fall vbn_demo1_fall vbp_demo1_fall vdd 0 cml_bias
xdemo1_fall fall rise s_demo1_fall s_n_demo1_fall e_demo1_fall e_n_demo1_fall vbn_demo1_fall vbp_demo1_fall vdd iblock_demo1_fall high low demo1

.control
set num_threads=1
run
let before = hold - 20p
let after = hold + 980p

* DELAY AND START SLEWS
* Each start pin's slew runs from 20% to 80% of its own swing, read from the settled levels
* before the edge and at the end of the run.
foreach path buf6 and2_a and2_b demo1
  foreach edge rise fall
    if $edge eq rise
      set other = fall
    else
      set other = rise
    end
    unlet start stop delay delay_ps
    let start = v(s_{$path}_{$edge}) - v(s_n_{$path}_{$edge})
    let stop = v(e_{$path}_{$edge}) - v(e_n_{$path}_{$edge})
    meas tran delay trig start val=0 $edge=1 targ stop val=0 $edge=1
    let delay_ps = 1e12 * delay
    echo "path $path $edge delay $&delay_ps ps"

    unlet first last lower upper t_lower t_upper slew_ps
    meas tran first find v(s_{$path}_{$edge}) at=$&before
    meas tran last find v(s_{$path}_{$edge}) at=$&after
    let lower = first + 0.2 * (last - first)
    let upper = first + 0.8 * (last - first)
    meas tran t_lower when v(s_{$path}_{$edge})=$&lower $edge=1
    meas tran t_upper when v(s_{$path}_{$edge})=$&upper $edge=1
    let slew_ps = 1e12 * abs(t_upper - t_lower)
    echo "path $path $edge slew A $&slew_ps ps"

    unlet first last lower upper t_lower t_upper slew_ps
    meas tran first find v(s_n_{$path}_{$edge}) at=$&before
    meas tran last find v(s_n_{$path}_{$edge}) at=$&after
    let lower = first + 0.2 * (last - first)
    let upper = first + 0.8 * (last - first)
    meas tran t_lower when v(s_n_{$path}_{$edge})=$&lower $other=1
    meas tran t_upper when v(s_n_{$path}_{$edge})=$&upper $other=1
    let slew_ps = 1e12 * abs(t_upper - t_lower)
    echo "path $path $edge slew A_N $&slew_ps ps"
  end
end
.endc
.end
