grid stage input noise at fnoise split device by device: channel thermal, flicker and the rest
* The stage of tensyn verify in the shared open-loop fixture, as benches/stage_grid.sp runs it. Each device's
* output noise at fnoise is split into its channel's thermal noise (id), its flicker (1overf) and the rest
* (drain, source and body resistances, gate currents), each referred to the input by the fixture's gain.

* --- Include ---
* (the script adds the kit library, the temperature, the parameters vdd, cload, vcm, fnoise, the sizes and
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
* vin_nv (input-referred at fnoise), gain_fn; for each device mK: mK_thermal_nv2hz, mK_flicker_nv2hz,
* mK_other_nv2hz (input-referred, nV^2/Hz)

* --- Control ---
.control
op
noise v(vout) Vp lin 1 $&fn $&fn 1
setplot noise1
let gain_fn = onoise_spectrum/inoise_spectrum
let vin_nv = inoise_spectrum*1e9
echo "gain_fn = $&gain_fn"
echo "vin_nv = $&vin_nv"
let m1_thermal_nv2hz = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id^2/gain_fn^2*1e18
let m1_flicker_nv2hz = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf^2/gain_fn^2*1e18
let m1_other_nv2hz = (onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rd^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rs^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rg^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rbdb^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rbpb^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rbpd^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rbps^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rbsb^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.igs^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.igd^2 + onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.igb^2)/gain_fn^2*1e18
let m1_total_nv2hz = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8^2/gain_fn^2*1e18
echo "m1_thermal_nv2hz = $&m1_thermal_nv2hz"
echo "m1_flicker_nv2hz = $&m1_flicker_nv2hz"
echo "m1_other_nv2hz = $&m1_other_nv2hz"
echo "m1_total_nv2hz = $&m1_total_nv2hz"
let m2_thermal_nv2hz = onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.id^2/gain_fn^2*1e18
let m2_flicker_nv2hz = onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf^2/gain_fn^2*1e18
let m2_other_nv2hz = (onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rd^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rs^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rg^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rbdb^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rbpb^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rbpd^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rbps^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rbsb^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.igs^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.igd^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.igb^2)/gain_fn^2*1e18
let m2_total_nv2hz = onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8^2/gain_fn^2*1e18
echo "m2_thermal_nv2hz = $&m2_thermal_nv2hz"
echo "m2_flicker_nv2hz = $&m2_flicker_nv2hz"
echo "m2_other_nv2hz = $&m2_other_nv2hz"
echo "m2_total_nv2hz = $&m2_total_nv2hz"
let m3_thermal_nv2hz = onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.id^2/gain_fn^2*1e18
let m3_flicker_nv2hz = onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.1overf^2/gain_fn^2*1e18
let m3_other_nv2hz = (onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rd^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rs^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rg^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rbdb^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rbpb^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rbpd^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rbps^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.rbsb^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.igs^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.igd^2 + onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8.igb^2)/gain_fn^2*1e18
let m3_total_nv2hz = onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8^2/gain_fn^2*1e18
echo "m3_thermal_nv2hz = $&m3_thermal_nv2hz"
echo "m3_flicker_nv2hz = $&m3_flicker_nv2hz"
echo "m3_other_nv2hz = $&m3_other_nv2hz"
echo "m3_total_nv2hz = $&m3_total_nv2hz"
let m4_thermal_nv2hz = onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.id^2/gain_fn^2*1e18
let m4_flicker_nv2hz = onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.1overf^2/gain_fn^2*1e18
let m4_other_nv2hz = (onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rd^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rs^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rg^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rbdb^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rbpb^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rbpd^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rbps^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.rbsb^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.igs^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.igd^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8.igb^2)/gain_fn^2*1e18
let m4_total_nv2hz = onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8^2/gain_fn^2*1e18
echo "m4_thermal_nv2hz = $&m4_thermal_nv2hz"
echo "m4_flicker_nv2hz = $&m4_flicker_nv2hz"
echo "m4_other_nv2hz = $&m4_other_nv2hz"
echo "m4_total_nv2hz = $&m4_total_nv2hz"
let m5_thermal_nv2hz = onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.id^2/gain_fn^2*1e18
let m5_flicker_nv2hz = onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.1overf^2/gain_fn^2*1e18
let m5_other_nv2hz = (onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rd^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rs^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rg^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rbdb^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rbpb^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rbpd^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rbps^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.rbsb^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.igs^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.igd^2 + onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8.igb^2)/gain_fn^2*1e18
let m5_total_nv2hz = onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8^2/gain_fn^2*1e18
echo "m5_thermal_nv2hz = $&m5_thermal_nv2hz"
echo "m5_flicker_nv2hz = $&m5_flicker_nv2hz"
echo "m5_other_nv2hz = $&m5_other_nv2hz"
echo "m5_total_nv2hz = $&m5_total_nv2hz"
let m6_thermal_nv2hz = onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.id^2/gain_fn^2*1e18
let m6_flicker_nv2hz = onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.1overf^2/gain_fn^2*1e18
let m6_other_nv2hz = (onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rd^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rs^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rg^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rbdb^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rbpb^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rbpd^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rbps^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.rbsb^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.igs^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.igd^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8.igb^2)/gain_fn^2*1e18
let m6_total_nv2hz = onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8^2/gain_fn^2*1e18
echo "m6_thermal_nv2hz = $&m6_thermal_nv2hz"
echo "m6_flicker_nv2hz = $&m6_flicker_nv2hz"
echo "m6_other_nv2hz = $&m6_other_nv2hz"
echo "m6_total_nv2hz = $&m6_total_nv2hz"
.endc
.end
