ota5t operating point and noise at 10 MHz, device by device: the figures of the hand sizing
* The ac fixture of the benches (design review DR1). Prints the pair's and the load's gm, gds and id, and each
* device's output noise at 10 MHz, for the arithmetic in designs/ota5t/README.md and tests/test_hand_sizing.py.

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

* --- Control ---
.control
op
let gm_m1_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds_m2_us = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds]*1e6
let gm_m4_us = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm]*1e6
let gds_m4_us = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gds]*1e6
let id_m1_ua = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let vds_m1_v = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]
let vdsat_m1_v = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "gm_m1_us = $&gm_m1_us"
echo "gds_m2_us = $&gds_m2_us"
echo "gm_m4_us = $&gm_m4_us"
echo "gds_m4_us = $&gds_m4_us"
echo "id_m1_ua = $&id_m1_ua"
echo "vds_m1_v = $&vds_m1_v"
echo "vdsat_m1_v = $&vdsat_m1_v"
noise v(vout) Vp lin 1 10e6 10e6 1
setplot noise1
let gain_10mhz = onoise_spectrum/inoise_spectrum
let vin_10mhz_nv = inoise_spectrum*1e9
let pair_thermal_nv = sqrt(onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.id^2)/gain_10mhz*1e9
let load_thermal_nv = sqrt(onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.id^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.id^2)/gain_10mhz*1e9
let flicker_nv = sqrt(onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.1overf^2)/gain_10mhz*1e9
echo "gain_10mhz = $&gain_10mhz"
echo "vin_10mhz_nv = $&vin_10mhz_nv"
echo "pair_thermal_nv = $&pair_thermal_nv"
echo "load_thermal_nv = $&load_thermal_nv"
echo "flicker_nv = $&flicker_nv"
.endc
.end
