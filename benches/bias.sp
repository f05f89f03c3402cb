ota5t bias: tail, spare and loop currents, after a supply ramp and after a release from zero current
* The currents are read at the end of transients, never from .op, whose source stepping can start a
* reference that would stay dead from power-up. Three copies of the block:
* Xdut sees both supplies ramp from 0 V in 1 us; Xrel and Xrel_high sit at full supply with each self-biased
* loop held at zero current (.ic on the loops' gate nets n1, p1 of the core and xv, pv of the VGS/R branch,
* labelled in the top cell) and are let go at t = 0 (no uic, so that an extracted net's other pieces take the
* .ic too), Xrel with the start-up's sense node sn held low, Xrel_high with it held high.
* The tail current is the stage's supply current, I(vdd_stage); the nominals are the specification's.
* tail_error_pct, spare_a_error_pct and spare_b_error_pct are the worst (farthest from 0) of the three copies;
* spare_error_pct is the worse of the two spares. Each loop's current is read as the drop across its own
* resistor (core: v(rs) over R1, VGS/R: v(yv) over R2), printed for each copy under one name.

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
* Gear integration: with the trapezoidal rule a spurious current of about 1.5 uA (5% of the tail) stayed in
* the ramped copy's vinp source for tens of us at sf -40 C while every node voltage equalled the released
* copy's; with gear both copies read the same.
.options method=gear
.param vspare = 0.9
.param tramp = 1u
.param tend = 39u
* The transient runs to 40 us (the .control line below), and the currents are read at tend, 30 times the
* latest settle that the startup bench reads at the crossings (1.26 us). A loop that starts later reads dead.

* --- Force ---
* the ramped copy
Vstage vdd_stage 0 pwl(0 0 {tramp} {vdd})
Vbias vdd_bias 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vcm vcm 0 pwl(0 0 {tramp} {vcm})
Vp vinp vcm dc 0
Va ispare_a 0 pwl(0 0 {tramp} {vspare})
Vb ispare_b 0 pwl(0 0 {tramp} {vspare})
Rfb vout vinn 1
Cl vout 0 {cload}
* released, sense node low
Vstage_r vdd_stage_r 0 {vdd}
Vbias_r vdd_bias_r 0 {vdd}
Vcm_r vcm_r 0 {vcm}
Vp_r vinp_r vcm_r dc 0
Va_r ispare_a_r 0 {vspare}
Vb_r ispare_b_r 0 {vspare}
Rfb_r vout_r vinn_r 1
Cl_r vout_r 0 {cload}
.ic v(xrel.n1)=0 v(xrel.p1)={vdd} v(xrel.xv)=0 v(xrel.pv)={vdd} v(xrel.sn)=0
* released, sense node high
Vstage_high vdd_stage_high 0 {vdd}
Vbias_high vdd_bias_high 0 {vdd}
Vcm_high vcm_high 0 {vcm}
Vp_high vinp_high vcm_high dc 0
Va_high ispare_a_high 0 {vspare}
Vb_high ispare_b_high 0 {vspare}
Rfb_high vout_high vinn_high 1
Cl_high vout_high 0 {cload}
.ic v(xrel_high.n1)=0 v(xrel_high.p1)={vdd} v(xrel_high.xv)=0 v(xrel_high.pv)={vdd} v(xrel_high.sn)={vdd}

* --- DUT ---
Xdut vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t
Xrel vinp_r vinn_r vout_r vdd_stage_r vdd_bias_r vss ispare_a_r ispare_b_r ota5t
Xrel_high vinp_high vinn_high vout_high vdd_stage_high vdd_bias_high vss ispare_a_high ispare_b_high ota5t

* --- Measures ---
* .csparam hands the nominals and the read time to the control language
.csparam tail_nom_ua = {tail_nominal_ua}
.csparam spare_nom_ua = {spare_nominal_ua}
.csparam t_read = {tend}

* --- Control ---
* The largest step is the 10 ns print step: steps of up to 100 ns left the ramped copy of a block without its
* VGS/R start-up in a state with v(yv) at -0.94 V.
.control
tran 10n 40u
meas tran itail find i(Vstage) at=$&t_read
meas tran ia find i(Va) at=$&t_read
meas tran ib find i(Vb) at=$&t_read
meas tran vrs find v(xdut.rs) at=$&t_read
meas tran vyv find v(xdut.yv) at=$&t_read
meas tran itail_r find i(Vstage_r) at=$&t_read
meas tran ia_r find i(Va_r) at=$&t_read
meas tran ib_r find i(Vb_r) at=$&t_read
meas tran vrs_r find v(xrel.rs) at=$&t_read
meas tran vyv_r find v(xrel.yv) at=$&t_read
meas tran itail_high find i(Vstage_high) at=$&t_read
meas tran ia_high find i(Va_high) at=$&t_read
meas tran ib_high find i(Vb_high) at=$&t_read
meas tran vrs_high find v(xrel_high.rs) at=$&t_read
meas tran vyv_high find v(xrel_high.yv) at=$&t_read
let tail_ua = -itail*1e6
let tail_release_ua = -itail_r*1e6
let tail_release_high_ua = -itail_high*1e6
let tail_ramp_error_pct = 100*(tail_ua/tail_nom_ua - 1)
let tail_release_error_pct = 100*(tail_release_ua/tail_nom_ua - 1)
let tail_release_high_error_pct = 100*(tail_release_high_ua/tail_nom_ua - 1)
let ea = 100*(-ia*1e6/spare_nom_ua - 1)
let ea_r = 100*(-ia_r*1e6/spare_nom_ua - 1)
let ea_high = 100*(-ia_high*1e6/spare_nom_ua - 1)
let eb = 100*(-ib*1e6/spare_nom_ua - 1)
let eb_r = 100*(-ib_r*1e6/spare_nom_ua - 1)
let eb_high = 100*(-ib_high*1e6/spare_nom_ua - 1)
* the worst of three: the one farthest from 0, with its sign (the earlier copy's where two are as far)
let w = abs(tail_ramp_error_pct) >= abs(tail_release_error_pct)
let tail_error_pct = w*tail_ramp_error_pct + (1 - w)*tail_release_error_pct
let w = abs(tail_error_pct) >= abs(tail_release_high_error_pct)
let tail_error_pct = w*tail_error_pct + (1 - w)*tail_release_high_error_pct
let w = abs(ea) >= abs(ea_r)
let spare_a_error_pct = w*ea + (1 - w)*ea_r
let w = abs(spare_a_error_pct) >= abs(ea_high)
let spare_a_error_pct = w*spare_a_error_pct + (1 - w)*ea_high
let w = abs(eb) >= abs(eb_r)
let spare_b_error_pct = w*eb + (1 - w)*eb_r
let w = abs(spare_b_error_pct) >= abs(eb_high)
let spare_b_error_pct = w*spare_b_error_pct + (1 - w)*eb_high
let w = abs(spare_a_error_pct) >= abs(spare_b_error_pct)
let spare_error_pct = w*spare_a_error_pct + (1 - w)*spare_b_error_pct
let core_res_mv = vrs*1e3
let core_res_release_mv = vrs_r*1e3
let core_res_release_high_mv = vrs_high*1e3
let vgsr_res_mv = vyv*1e3
let vgsr_res_release_mv = vyv_r*1e3
let vgsr_res_release_high_mv = vyv_high*1e3
echo "tail_ua = $&tail_ua"
echo "tail_release_ua = $&tail_release_ua"
echo "tail_release_high_ua = $&tail_release_high_ua"
echo "tail_ramp_error_pct = $&tail_ramp_error_pct"
echo "tail_release_error_pct = $&tail_release_error_pct"
echo "tail_release_high_error_pct = $&tail_release_high_error_pct"
echo "tail_error_pct = $&tail_error_pct"
echo "spare_a_error_pct = $&spare_a_error_pct"
echo "spare_b_error_pct = $&spare_b_error_pct"
echo "spare_error_pct = $&spare_error_pct"
echo "core_res_mv = $&core_res_mv"
echo "core_res_mv = $&core_res_release_mv"
echo "core_res_mv = $&core_res_release_high_mv"
echo "vgsr_res_mv = $&vgsr_res_mv"
echo "vgsr_res_mv = $&vgsr_res_release_mv"
echo "vgsr_res_mv = $&vgsr_res_release_high_mv"
.endc
.end
