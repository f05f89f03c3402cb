ota5t startup: settle times of the tail current and of each reference loop, after a supply ramp and after a release
* A signal's time runs from the supply crossing 1.62 V on a 0 to 1.8 V ramp of 1 us (from t = 0 for a copy
* released at full supply) until it stays within 5% of its final value, read at 19.9 us. Each of three copies
* is timed on the tail current I(vdd_stage), the core's drop v(rs) and the VGS/R branch's drop v(yv); t_us is
* the latest of the nine. The run is void, and t_us is not printed, when a copy's final tail is more than
* tail_band_pct from tail_nominal_ua, a loop's final drop is under its floor, or a signal leaves the band after
* 15 us. The ramped copy is timed again on a 10 ms ramp (t_slow_us, read at 11.9 ms).

* --- Include ---
.include $ROOT/benches/ota5t_params.spice

* --- Parameters ---
* Gear integration: with the trapezoidal rule a spurious current of about 1.5 uA (5% of the tail) stayed in
* the ramped copy's vinp source for tens of us at sf -40 C while every node voltage equalled the released
* copy's; with gear both copies read the same.
.options method=gear
.param vspare = 0.9
.param tramp = 1u
* loop floors: the lower edges of rows core_loop and vgsr_loop in signoff/ota5t.toml
.param core_floor_mv = 30
.param vgsr_floor_mv = 350
* final tail band: the row tail_current's; a corner at the resistor's sheet corners sets its own
.param tail_band_pct = 25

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
.csparam tail_nom_ua = {tail_nominal_ua}
.csparam vdd_v = {vdd}
.csparam core_floor = {core_floor_mv}
.csparam vgsr_floor = {vgsr_floor_mv}
.csparam tail_band = {tail_band_pct}
.csparam t_read = 19.9u
.csparam t_late = 15u
.csparam t_read_slow = 11.9m
.csparam t_late_slow = 11m

* --- Control ---
.control
let v90 = 0.9*vdd_v
* the 1 us ramp and the releases
tran 10n 20u
meas tran t_up when v(vdd_stage)=v90 rise=1
* final values
meas tran fin_ramp_tail find i(Vstage) at=$&t_read
meas tran fin_ramp_core find v(xdut.rs) at=$&t_read
meas tran fin_ramp_vgsr find v(xdut.yv) at=$&t_read
meas tran fin_low_tail find i(Vstage_r) at=$&t_read
meas tran fin_low_core find v(xrel.rs) at=$&t_read
meas tran fin_low_vgsr find v(xrel.yv) at=$&t_read
meas tran fin_high_tail find i(Vstage_high) at=$&t_read
meas tran fin_high_core find v(xrel_high.rs) at=$&t_read
meas tran fin_high_vgsr find v(xrel_high.yv) at=$&t_read
* distances from the final values
* the first 10 ns count as outside the band and the read time on as inside, so that each measure finds a
* crossing: a signal at its final value from t = 0 (a dead loop) would cross only in the first step, which
* ngspice's when skips, and one that never settles may enter the band only at the read time
let dev_ramp_tail = abs(i(Vstage)/fin_ramp_tail - 1)*(time lt t_read) + (time lt 10n)
let dev_ramp_core = abs(v(xdut.rs)/fin_ramp_core - 1)*(time lt t_read) + (time lt 10n)
let dev_ramp_vgsr = abs(v(xdut.yv)/fin_ramp_vgsr - 1)*(time lt t_read) + (time lt 10n)
let dev_low_tail = abs(i(Vstage_r)/fin_low_tail - 1)*(time lt t_read) + (time lt 10n)
let dev_low_core = abs(v(xrel.rs)/fin_low_core - 1)*(time lt t_read) + (time lt 10n)
let dev_low_vgsr = abs(v(xrel.yv)/fin_low_vgsr - 1)*(time lt t_read) + (time lt 10n)
let dev_high_tail = abs(i(Vstage_high)/fin_high_tail - 1)*(time lt t_read) + (time lt 10n)
let dev_high_core = abs(v(xrel_high.rs)/fin_high_core - 1)*(time lt t_read) + (time lt 10n)
let dev_high_vgsr = abs(v(xrel_high.yv)/fin_high_vgsr - 1)*(time lt t_read) + (time lt 10n)
* last entries into the band
meas tran set_ramp_tail when dev_ramp_tail=0.05 cross=last
meas tran set_ramp_core when dev_ramp_core=0.05 cross=last
meas tran set_ramp_vgsr when dev_ramp_vgsr=0.05 cross=last
meas tran set_low_tail when dev_low_tail=0.05 cross=last
meas tran set_low_core when dev_low_core=0.05 cross=last
meas tran set_low_vgsr when dev_low_vgsr=0.05 cross=last
meas tran set_high_tail when dev_high_tail=0.05 cross=last
meas tran set_high_core when dev_high_core=0.05 cross=last
meas tran set_high_vgsr when dev_high_vgsr=0.05 cross=last
* times
let t_ramp_tail_us = (set_ramp_tail - t_up)*1e6
let t_ramp_core_us = (set_ramp_core - t_up)*1e6
let t_ramp_vgsr_us = (set_ramp_vgsr - t_up)*1e6
if t_ramp_tail_us < 0
  let t_ramp_tail_us = 0
end
if t_ramp_core_us < 0
  let t_ramp_core_us = 0
end
if t_ramp_vgsr_us < 0
  let t_ramp_vgsr_us = 0
end
let t_low_tail_us = set_low_tail*1e6
let t_low_core_us = set_low_core*1e6
let t_low_vgsr_us = set_low_vgsr*1e6
let t_high_tail_us = set_high_tail*1e6
let t_high_core_us = set_high_core*1e6
let t_high_vgsr_us = set_high_vgsr*1e6
echo "t_ramp_tail_us = $&t_ramp_tail_us"
echo "t_ramp_core_us = $&t_ramp_core_us"
echo "t_ramp_vgsr_us = $&t_ramp_vgsr_us"
echo "t_low_tail_us = $&t_low_tail_us"
echo "t_low_core_us = $&t_low_core_us"
echo "t_low_vgsr_us = $&t_low_vgsr_us"
echo "t_high_tail_us = $&t_high_tail_us"
echo "t_high_core_us = $&t_high_core_us"
echo "t_high_vgsr_us = $&t_high_vgsr_us"
* final tails and loop drops
let ramp_tail_error_pct = 100*(-fin_ramp_tail*1e6/tail_nom_ua - 1)
let low_tail_error_pct = 100*(-fin_low_tail*1e6/tail_nom_ua - 1)
let high_tail_error_pct = 100*(-fin_high_tail*1e6/tail_nom_ua - 1)
let ramp_core_mv = fin_ramp_core*1e3
let ramp_vgsr_mv = fin_ramp_vgsr*1e3
let low_core_mv = fin_low_core*1e3
let low_vgsr_mv = fin_low_vgsr*1e3
let high_core_mv = fin_high_core*1e3
let high_vgsr_mv = fin_high_vgsr*1e3
* void rules
let voids = 0
if abs(ramp_tail_error_pct) > tail_band
  echo "startup void: the ramped copy's final tail is $&ramp_tail_error_pct % from its nominal"
  let voids = voids + 1
end
if abs(low_tail_error_pct) > tail_band
  echo "startup void: the final tail released with the sense node low is $&low_tail_error_pct % from its nominal"
  let voids = voids + 1
end
if abs(high_tail_error_pct) > tail_band
  echo "startup void: the final tail released with the sense node high is $&high_tail_error_pct % from its nominal"
  let voids = voids + 1
end
if ramp_core_mv < core_floor
  echo "startup void: the ramped copy's core drop is $&ramp_core_mv mV, under its floor"
  let voids = voids + 1
end
if low_core_mv < core_floor
  echo "startup void: the core drop released with the sense node low is $&low_core_mv mV, under its floor"
  let voids = voids + 1
end
if high_core_mv < core_floor
  echo "startup void: the core drop released with the sense node high is $&high_core_mv mV, under its floor"
  let voids = voids + 1
end
if ramp_vgsr_mv < vgsr_floor
  echo "startup void: the ramped copy's VGS/R drop is $&ramp_vgsr_mv mV, under its floor"
  let voids = voids + 1
end
if low_vgsr_mv < vgsr_floor
  echo "startup void: the VGS/R drop released with the sense node low is $&low_vgsr_mv mV, under its floor"
  let voids = voids + 1
end
if high_vgsr_mv < vgsr_floor
  echo "startup void: the VGS/R drop released with the sense node high is $&high_vgsr_mv mV, under its floor"
  let voids = voids + 1
end
let settles = vector(9)
let settles[0] = set_ramp_tail
let settles[1] = set_ramp_core
let settles[2] = set_ramp_vgsr
let settles[3] = set_low_tail
let settles[4] = set_low_core
let settles[5] = set_low_vgsr
let settles[6] = set_high_tail
let settles[7] = set_high_core
let settles[8] = set_high_vgsr
let last_settle_us = vecmax(settles)*1e6
if vecmax(settles) > t_late
  echo "startup void: a signal leaves the 5% band at $&last_settle_us us, after the first 15 us"
  let voids = voids + 1
end
let times = vector(9)
let times[0] = t_ramp_tail_us
let times[1] = t_ramp_core_us
let times[2] = t_ramp_vgsr_us
let times[3] = t_low_tail_us
let times[4] = t_low_core_us
let times[5] = t_low_vgsr_us
let times[6] = t_high_tail_us
let times[7] = t_high_core_us
let times[8] = t_high_vgsr_us
let t_us = vecmax(times)
if voids eq 0
  echo "t_us = $&t_us"
end
* the 10 ms ramp, the ramped copy
alterparam tramp = 10m
reset
tran 1u 12m
meas tran t_up_slow when v(vdd_stage)=v90 rise=1
meas tran fin_slow_tail find i(Vstage) at=$&t_read_slow
meas tran fin_slow_core find v(xdut.rs) at=$&t_read_slow
meas tran fin_slow_vgsr find v(xdut.yv) at=$&t_read_slow
* the first 10 us outside the band, as above: this run steps 1 us
let dev_slow_tail = abs(i(Vstage)/fin_slow_tail - 1)*(time lt t_read_slow) + (time lt 10u)
let dev_slow_core = abs(v(xdut.rs)/fin_slow_core - 1)*(time lt t_read_slow) + (time lt 10u)
let dev_slow_vgsr = abs(v(xdut.yv)/fin_slow_vgsr - 1)*(time lt t_read_slow) + (time lt 10u)
meas tran set_slow_tail when dev_slow_tail=0.05 cross=last
meas tran set_slow_core when dev_slow_core=0.05 cross=last
meas tran set_slow_vgsr when dev_slow_vgsr=0.05 cross=last
let slow_tail_error_pct = 100*(-fin_slow_tail*1e6/tail_nom_ua - 1)
let slow_core_mv = fin_slow_core*1e3
let slow_vgsr_mv = fin_slow_vgsr*1e3
let settles_slow = vector(3)
let settles_slow[0] = set_slow_tail
let settles_slow[1] = set_slow_core
let settles_slow[2] = set_slow_vgsr
let last_slow = vecmax(settles_slow)
let last_slow_ms = last_slow*1e3
let voids_slow = 0
if abs(slow_tail_error_pct) > tail_band
  echo "startup void: the final tail on the 10 ms ramp is $&slow_tail_error_pct % from its nominal"
  let voids_slow = voids_slow + 1
end
if slow_core_mv < core_floor
  echo "startup void: the core drop on the 10 ms ramp is $&slow_core_mv mV, under its floor"
  let voids_slow = voids_slow + 1
end
if slow_vgsr_mv < vgsr_floor
  echo "startup void: the VGS/R drop on the 10 ms ramp is $&slow_vgsr_mv mV, under its floor"
  let voids_slow = voids_slow + 1
end
if last_slow > t_late_slow
  echo "startup void: a signal on the 10 ms ramp leaves the 5% band at $&last_slow_ms ms, after 11 ms"
  let voids_slow = voids_slow + 1
end
let t_slow_us = (last_slow - t_up_slow)*1e6
if t_slow_us < 0
  let t_slow_us = 0
end
if voids_slow eq 0
  echo "t_slow_us = $&t_slow_us"
end
.endc
.end
