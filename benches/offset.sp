ota5t offset: input offset of the unity-gain follower, one mismatch sample a run

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
.param vspare = 0.9

* --- Force ---
Vstage vdd_stage 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Vp vinp 0 {vcm}
Va ispare_a 0 {vspare}
Vb ispare_b 0 {vspare}
Cl vout 0 {cload}

* --- DUT ---
* follower: vinn is vout
Xdut vinp vout vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t
* Start the follower's output at the common mode: from the default guess, gmin stepping drove the
* res_xhigh_po body expression out of range in one of the 40 samples, and ngspice's error voids that sample.
.nodeset v(vout)={vcm}

* --- Measures ---
.control
op
let vos_mv = (v(vout) - v(vinp))*1e3

* --- Control ---
echo "vos_mv = $&vos_mv"
.endc
.end
