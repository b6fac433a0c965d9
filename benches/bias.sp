wucml bias: start-up, unit tail current, replica swing and VBP settling after an IREF step
* Static figures are read 10 ns before the IREF step, and the run ends 600 ns after it.
.param tstep=400n tend=1000n
.csparam tstep={tstep}
.tran 10p {tend} 0 50p

* SUPPLY AND REFERENCE CURRENTS FROM ZERO
vdd vdd 0 pwl(0 0 20n {vdd})
iref1 vdd iref1 pwl(0 0 25n 0 30n 50u {tstep} 50u {tstep+10p} 55u)
iref64 vdd iref64 pwl(0 0 25n 0 30n 50u {tstep} 50u {tstep+10p} 55u)
ba_n a_n 0 v=max(v(vdd) - 0.3, 0)

* ONE-CELL AND 64-CELL LOADS, INPUT HELD HIGH
xbias1 iref1 vbn1 vbp1 vdd 0 cml_bias
xload1 vdd a_n y1 y1_n vbn1 vbp1 vdd 0 cml_buf
xbias64 iref64 vbn64 vbp64 vdd 0 cml_bias
xload64 vdd a_n y64 y64_n vbn64 vbp64 vdd 0 cml_buf m=64

* BARE UNIT TAILS
vtail3 tail3 0 0.25
xtail3 tail3 vbn1 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
vtail2 tail2 0 0.37
xtail2 tail2 vbn1 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

.control
set num_threads=1
run

* SETTLED OPERATING POINT
let quiet = tstep - 10e-9
meas tran tail3 find i(vtail3) at=$&quiet
meas tran tail2 find i(vtail2) at=$&quiet
meas tran replica find v(xbias1.r) at=$&quiet
meas tran supply find v(vdd) at=$&quiet
let tail3_ua = -1e6 * tail3
let tail2_ua = -1e6 * tail2
let swing = supply - replica
echo "tail_ua = $&tail3_ua"
echo "tail_ua = $&tail2_ua"
echo "swing_v = $&swing"

* SETTLING MEASURE
foreach load 1 64
  let vbp = v(vbp$load)
  let final = vbp[length(vbp) - 1]
  meas tran before find vbp at=$&tstep
  let deviation = (vbp - final) / (final - before)
  let magnitude = abs(deviation)
  meas tran peak max deviation from=$&tstep
  meas tran settled when magnitude=0.02 cross=last from=$&tstep
  * Rounded to 0.01 %, so the solver's residue past the final value reads as no overshoot.
  let overshoot = 0.01 * floor(1e4 * peak * (peak gt 0) + 0.5)
  let settle = 1e9 * (settled - tstep)
  echo "overshoot_pct = $&overshoot"
  echo "settle_ns = $&settle"
  * Cleared, so a failed measure on the next load cannot print this one's values.
  unlet vbp final before deviation magnitude peak settled overshoot settle
end
* END SETTLING MEASURE
.endc
.end
