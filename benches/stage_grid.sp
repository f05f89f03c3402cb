grid stage: open-loop Ad, UGB and input noise of sized stages in the sign-off's own fixture, tt 27 C
* The stage without its bias (tensyn verify's netlist, sizes as parameters) with an ideal current into its
* bias diode; vout held at vcm by the fixture that benches/ac.sp and benches/noise.sp include too
* (design review DR1). tensyn verify adds the kit, the parameters (vdd, cload, vcm, fnoise, the sizes and
* ibias) and the netlist, and repeats the block between @EACH and @END for each design, K = 1, 2, ...

* --- Include ---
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
* ad_K (V/V at 1 Hz), ugb_mhz_K, noise_nv_K (input-referred at fnoise), each design K in turn

* --- Control ---
.control
* @EACH
ac dec 40 1 10g
meas ac ad_1hz_K find vm(vout) at=1
meas ac ugb_hz_K when vm(vout)=1 fall=1
let ugb_mhz_K = ugb_hz_K/1e6
echo "ad_K = $&ad_1hz_K"
echo "ugb_mhz_K = $&ugb_mhz_K"
noise v(vout) Vp lin 1 $&fn $&fn
setplot noise1
let noise_nv_K = inoise_spectrum*1e9
echo "noise_nv_K = $&noise_nv_K"
destroy all
* @END
.endc
.end
