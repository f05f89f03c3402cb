grid stage ac cross-check: open-loop Ad and UGB through an ideal balun, with the DC input set by a servo search
* The second fixture of tests/cases/ac_balun.sp for the stage of tensyn verify (ports vinp vinn vout vdd vss
* ibias, an ideal current into its bias diode): no inductor and no 1 F capacitor. The servo search sweeps the DC
* level of vinn open loop and takes the level at which vout equals vcm; the AC drive is a balanced +/- vd/2 pair
* about that operating point. The phase of vout at 1 Hz tells a swapped input (0 deg, not 180 deg).

* --- Include ---
* (the test adds the kit library, the temperature, the parameters vdd, cload, vcm, fnoise, the sizes and
* ibias, and the stage's netlist, as tensyn verify's deck does)

* --- Parameters ---
.csparam vcm_v = {vcm}

* --- Force ---
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vn vn_dc 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep vinp vcm vd 0 0.5
En vinn vn_dc vd 0 -0.5
Cl vout 0 {cload}

* --- DUT ---
Xdut vinp vinn vout vdd vss ibias stage l_i={l_i} nf_i={nf_i} l_l={l_l} nf_l={nf_l} nf_t={nf_t}

* --- Measures ---
* vout_servo (V), ad_balun (V/V at 1 Hz), ugb_balun_mhz, phase_balun_deg (vout against vd at 1 Hz)

* --- Control ---
.control
let lo = vcm_v - 0.03
let hi = vcm_v + 0.03
dc Vn $&lo $&hi 20u
meas dc vn_servo when v(vout)=$&vcm_v cross=1
alter Vn dc = $&vn_servo
op
let vout_servo = v(vout)
echo "vout_servo = $&vout_servo"
ac dec 40 1 10g
meas ac ad find vm(vout) at=1
meas ac ph_rad find vp(vout) at=1
meas ac ugb_hz when vm(vout)=1 fall=1
let ugb_mhz = ugb_hz/1e6
let phase_deg = ph_rad*180/pi
echo "ad_balun = $&ad"
echo "ugb_balun_mhz = $&ugb_mhz"
echo "phase_balun_deg = $&phase_deg"
.endc
.end
