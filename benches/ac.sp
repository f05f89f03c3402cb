ota5t ac: open-loop differential gain and unity-gain frequency, output loaded with cload
* Fixture (design review DR1): 1 TH from vout to vinn closes the loop at DC only, 1 F from vinn to the
* vcm source holds vinn at AC ground, so the AC analysis is open loop with vout held at vcm.

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
* vdd and cload come from the corner; vcm from the parameter file (designs/ota5t/spec.toml).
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
ac dec 40 1 1g
meas ac ad_1hz find vm(vout) at=1
meas ac ugb_hz when vm(vout)=1 fall=1
meas ac vinn_db find vdb(vinn) at=1
meas ac vout_db find vdb(vout) at=1
let ugb_mhz = ugb_hz/1e6
let vinn_rel_db = vinn_db - vout_db

* --- Control ---
echo "ad = $&ad_1hz"
echo "ugb_mhz = $&ugb_mhz"
echo "vinn_rel_db = $&vinn_rel_db"
.endc
.end
