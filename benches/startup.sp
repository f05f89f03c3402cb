ota5t startup: time for the tail current to settle after the supply comes up
* Design review DR3: t_us runs from the supply crossing 1.62 V on a 0 to 1.8 V ramp of 1 us until the tail
* current, I(vdd_stage), stays within 5% of its final value (at 20 us). The run is void, and t_us is not
* printed, unless that final tail is within 25% of tail_nominal_ua: a reference that never starts has no
* start-up time. The same is then measured on a 10 ms ramp (t_slow_us, its final value at 12 ms).

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
* Gear integration: with the trapezoidal rule a spurious current of about 1.5 uA (5% of the tail) stayed in
* the ramped copy's vinp source for tens of us at sf -40 C while every node voltage equalled the released
* copy's; with gear both copies read the same.
.options method=gear
.param vspare = 0.9
.param tramp = 1u

* --- Force ---
Vstage vdd_stage 0 pwl(0 0 {tramp} {vdd})
Vbias vdd_bias 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vcm vcm 0 pwl(0 0 {tramp} {vcm})
Vp vinp vcm dc 0
Va ispare_a 0 pwl(0 0 {tramp} {vspare})
Vb ispare_b 0 pwl(0 0 {tramp} {vspare})
Rfb vout vinn 1
Cl vout 0 {cload}

* --- DUT ---
Xdut vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t

* --- Measures ---
.csparam tail_nom_ua = {tail_nominal_ua}
.csparam vdd_v = {vdd}

* --- Control ---
.control
let v90 = 0.9*vdd_v
* the 1 us ramp
tran 10n 20u
meas tran ifin find i(Vstage) at=19.9u
let dev = abs(i(Vstage)/ifin - 1)
meas tran t_up when v(vdd_stage)=v90 rise=1
meas tran t_set when dev=0.05 fall=last
let fin_error_pct = 100*(-ifin*1e6/tail_nom_ua - 1)
echo "final_error_pct = $&fin_error_pct"
if abs(fin_error_pct) <= 25
  let t_us = (t_set - t_up)*1e6
  echo "t_us = $&t_us"
else
  echo "startup void: the final tail is $&fin_error_pct % from its nominal"
end
* the 10 ms ramp
alterparam tramp = 10m
reset
tran 1u 12m
meas tran ifin2 find i(Vstage) at=11.9m
let dev2 = abs(i(Vstage)/ifin2 - 1)
meas tran t_up2 when v(vdd_stage)=v90 rise=1
meas tran t_set2 when dev2=0.05 fall=last
let fin2_error_pct = 100*(-ifin2*1e6/tail_nom_ua - 1)
if abs(fin2_error_pct) <= 25
  let t_slow_us = (t_set2 - t_up2)*1e6
  if t_set2 < t_up2
    let t_slow_us = 0
  end
  echo "t_slow_us = $&t_slow_us"
else
  echo "startup void: the final tail on the 10 ms ramp is $&fin2_error_pct % from its nominal"
end
.endc
.end
