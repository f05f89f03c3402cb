ota5t noise: input-referred noise density at 10 MHz, output loaded with cload
* Same fixture as the ac bench (design review DR1): vout held at vcm by 1 TH to vinn, vinn at AC ground
* by 1 F to the vcm source, so the noise is referred to vinp through the open-loop gain.

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
.param vspare = 0.9

* --- Force ---
Vstage vdd_stage 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Va ispare_a 0 {vspare}
Vb ispare_b 0 {vspare}
* the open-loop fixture, shared with the grid's benches
.include $ROOT/benches/fixture.spice

* --- DUT ---
Xdut vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t

* --- Measures ---
.control
noise v(vout) Vp lin 1 10e6 10e6
setplot noise1
let vin_10mhz_nv = inoise_spectrum*1e9

* --- Control ---
echo "vin_10mhz_nv = $&vin_10mhz_nv"
.endc
.end
