grid stage operating point and noise at fnoise, device by device: the figures of eq. 6.2
* The stage of tensyn verify (ports vinp vinn vout vdd vss ibias, an ideal current into its bias diode) in the
* shared open-loop fixture (design review DR1), as benches/stage_grid.sp runs it. Prints the pair's and the
* load's gm and id, and the pair's and the load's thermal noise referred to the input at fnoise, as
* tests/cases/op_noise.sp does for ota5t.

* --- Include ---
* (the test adds the kit library, the temperature, the parameters vdd, cload, vcm, fnoise, the sizes and
* ibias, and the stage's netlist, as tensyn verify's deck does)
.include $ROOT/benches/fixture.spice

* --- Parameters ---
.csparam fn = {fnoise}

* --- Force ---
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}

* --- DUT ---
Xdut vinp vinn vout vdd vss ibias stage l_i={l_i} nf_i={nf_i} l_l={l_l} nf_l={nf_l} nf_t={nf_t}

* --- Measures ---
* gm_m1_us, gm_m4_us, id_m1_ua, id_m4_ua, vout_v (op); gain_fn, vin_fn_nv, pair_thermal_nv, load_thermal_nv,
* flicker_nv (input-referred at fnoise)

* --- Control ---
.control
op
let gm_m1_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gm_m4_us = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm]*1e6
let id_m1_ua = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m4_ua = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]*1e6
let vout_v = v(vout)
echo "gm_m1_us = $&gm_m1_us"
echo "gm_m4_us = $&gm_m4_us"
echo "id_m1_ua = $&id_m1_ua"
echo "id_m4_ua = $&id_m4_ua"
echo "vout_v = $&vout_v"
noise v(vout) Vp lin 1 $&fn $&fn 1
setplot noise1
let gain_fn = onoise_spectrum/inoise_spectrum
let vin_fn_nv = inoise_spectrum*1e9
let pair_thermal_nv = sqrt(onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.id^2)/gain_fn*1e9
let load_thermal_nv = sqrt(onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.id^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.id^2)/gain_fn*1e9
let flicker_nv = sqrt(onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.1overf^2)/gain_fn*1e9
echo "gain_fn = $&gain_fn"
echo "vin_fn_nv = $&vin_fn_nv"
echo "pair_thermal_nv = $&pair_thermal_nv"
echo "load_thermal_nv = $&load_thermal_nv"
echo "flicker_nv = $&flicker_nv"
.endc
.end
