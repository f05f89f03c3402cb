ota5t bias: tail and spare currents against their nominals, read at the end of a supply ramp
* Design review DR3: the currents are read at the end of a transient from a 0 V supply, never from .op,
* whose source stepping can start a reference that would stay dead from power-up. The tail current is
* the stage's supply current, I(vdd_stage); the nominals are the specification's (designs/ota5t/spec.toml).
* Each spare prints its own error (spare_a_error_pct, spare_b_error_pct, a binding row each) and
* spare_error_pct, the worse of the two, for the locked stretch row.

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
.param vspare = 0.9
.param tramp = 1u
.param tend = 19.9u
* the transient runs to 20 us (the .control line below); the currents are read at tend

* --- Force ---
Vstage vdd_stage 0 pwl(0 0 {tramp} {vdd})
Vbias vdd_bias 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vcm vcm 0 pwl(0 0 {tramp} {vcm})
Vp vinp vcm dc 0
Va ispare_a 0 pwl(0 0 {tramp} {vspare})
Vb ispare_b 0 pwl(0 0 {tramp} {vspare})
Rfb vout vinn 1
Cl vout 0 {cload}

* --- DUT ---
Xdut vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t

* --- Measures ---
* .csparam hands the nominals and the read time to the control language
.csparam tail_nom_ua = {tail_nominal_ua}
.csparam spare_nom_ua = {spare_nominal_ua}
.csparam t_read = {tend}

* --- Control ---
.control
tran 10n 20u uic
meas tran itail find i(Vstage) at=$&t_read
meas tran ia find i(Va) at=$&t_read
meas tran ib find i(Vb) at=$&t_read
let tail_ua = -itail*1e6
let spare_a_ua = -ia*1e6
let spare_b_ua = -ib*1e6
let tail_error_pct = 100*(tail_ua/tail_nom_ua - 1)
let spare_a_error_pct = 100*(spare_a_ua/spare_nom_ua - 1)
let spare_b_error_pct = 100*(spare_b_ua/spare_nom_ua - 1)
* the worse spare: the one farther from its nominal, with its sign (A where both are as far)
let a_worse = abs(spare_a_error_pct) >= abs(spare_b_error_pct)
let spare_error_pct = a_worse*spare_a_error_pct + (1 - a_worse)*spare_b_error_pct
echo "tail_ua = $&tail_ua"
echo "spare_a_ua = $&spare_a_ua"
echo "spare_b_ua = $&spare_b_ua"
echo "tail_error_pct = $&tail_error_pct"
echo "spare_a_error_pct = $&spare_a_error_pct"
echo "spare_b_error_pct = $&spare_b_error_pct"
echo "spare_error_pct = $&spare_error_pct"
.endc
.end
