ota5t ac cross-check: open-loop Ad and UGB through an ideal balun, with the DC input set by a servo search
* A second fixture for the ac bench (design review DR1): no inductor and no 1 F capacitor. The servo search
* sweeps the DC level of vinn open loop and takes the level at which vout equals vcm; the AC drive is a
* balanced +/- vd/2 pair about that operating point.

* --- Include ---
.include $ROOT/benches/ota5t_params.spice
* (the test adds the kit library, the temperature, vdd, cload and the schematic netlist)

* --- Parameters ---
.param vspare = 0.9

* --- Force ---
Vstage vdd_stage 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vn vn_dc 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep vinp vcm vd 0 0.5
En vinn vn_dc vd 0 -0.5
Va ispare_a 0 {vspare}
Vb ispare_b 0 {vspare}
Cl vout 0 {cload}

* --- DUT ---
Xdut vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t

* --- Measures ---
.csparam vcm_v = {vcm}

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
ac dec 40 1 1g
meas ac ad find vm(vout) at=1
meas ac ugb_hz when vm(vout)=1 fall=1
let ugb_mhz = ugb_hz/1e6
echo "ad_balun = $&ad"
echo "ugb_balun_mhz = $&ugb_mhz"
.endc
.end
