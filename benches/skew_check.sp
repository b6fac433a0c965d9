wucml pair skew measure checked on one cml_buf with extra capacitance on its true output, schematic, tt
* run from benches/ after make build: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && ngspice -b skew_check.sp
* The demo1 bench splits a pair's lag into a part that keeps its sign on both edges (the wires) and
* a part that changes sign (the cell). Here the wires are ideal but for cextra on y alone, so the
* first part should follow 0.69 R C with R the load resistance, 0.30 V / 200 uA = 1.5 kohm.
.param vdd=1.2
.temp 25
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/cdl/cml_bias.cdl
.include ../build/cdl/cml_buf.cdl

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vbp vdd 0 cml_bias
va a 0 pulse({vdd} {vdd - 0.3} 1n 20p 20p 980p 2n)
va_n a_n 0 pulse({vdd - 0.3} {vdd} 1n 20p 20p 980p 2n)
xdrive a a_n b b_n vbn vbp vdd 0 cml_buf
xdut b b_n y y_n vbn vbp vdd 0 cml_buf
xload y y_n z z_n vbn vbp vdd 0 cml_buf
cextra y 0 1e-18

.tran 1p 6n
.control
set num_threads=1
foreach extra 1e-18 2e-15 5e-15
    alter cextra = $extra
    run
    meas tran true_high max v(y) from=3n to=6n
    meas tran true_low min v(y) from=3n to=6n
    meas tran inverted_high max v(y_n) from=3n to=6n
    meas tran inverted_low min v(y_n) from=3n to=6n
    let true_mid = (true_high + true_low) / 2
    let inverted_mid = (inverted_high + inverted_low) / 2
    meas tran true_rise when v(y)=$&true_mid rise=1 from=3n
    meas tran inverted_fall when v(y_n)=$&inverted_mid fall=1 from=3n
    meas tran true_fall when v(y)=$&true_mid fall=1 from=3n
    meas tran inverted_rise when v(y_n)=$&inverted_mid rise=1 from=3n
    let wires = 1e12 * ((true_rise - inverted_fall) + (true_fall - inverted_rise)) / 2
    let cell = 1e12 * ((true_fall - inverted_rise) - (true_rise - inverted_fall)) / 2
    let hand = 1e12 * 0.69 * 1500 * $extra
    echo "cextra $extra F: wires part $&wires ps, cell part $&cell ps, hand 0.69 R C $&hand ps"
end
.endc
.end
