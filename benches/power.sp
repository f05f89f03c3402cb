ota5t power: DC power of stage plus reference, 1.8 V times every current that the bench's sources deliver
* Design review DR14: the spare outputs are NMOS sinks into 0.9 V compliance sources; their currents are
* counted at the supply voltage, as the block would draw them from a 1.8 V rail in use.

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
.param vspare = 0.9

* --- Force ---
Vstage vdd_stage 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vp vinp vcm dc 0
Va ispare_a 0 {vspare}
Vb ispare_b 0 {vspare}
Lfb vout vinn 1T
Cfb vinn vcm 1
Cl vout 0 {cload}

* --- DUT ---
Xdut vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t

* --- Measures ---
.control
op
let stage_ua = -i(Vstage)*1e6
let bias_ua = -i(Vbias)*1e6
let spare_a_ua = -i(Va)*1e6
let spare_b_ua = -i(Vb)*1e6
let total_uw = v(vdd_stage)*(stage_ua + bias_ua + spare_a_ua + spare_b_ua)

* --- Control ---
echo "stage_ua = $&stage_ua"
echo "bias_ua = $&bias_ua"
echo "spare_a_ua = $&spare_a_ua"
echo "spare_b_ua = $&spare_b_ua"
echo "total_uw = $&total_uw"
.endc
.end
