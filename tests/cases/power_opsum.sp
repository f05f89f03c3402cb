ota5t power cross-check: the drain currents of the operating point, summed by hand in the test
* Same DC fixture as the power bench; prints each current-carrying device's drain current in uA.

* --- Include ---
.include $ROOT/benches/ota5t_params.spice
* (the test adds the kit library, the temperature, vdd, cload and the schematic netlist)

* --- Parameters ---
.param vspare = 0.9

* --- Force ---
Vstage vdd_stage 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vp vinp vcm dc 0
Va ispare_a 0 {vspare}
Vb ispare_b 0 {vspare}
Lfb vout vinn 1T
Cfb vinn vcm 1
Cl vout 0 {cload}

* --- DUT ---
Xdut vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b ota5t

* --- Control ---
.control
op
let id_m3_ua = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]*1e6
let id_m4_ua = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]*1e6
let id_m5_ua = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m6_ua = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m7_ua = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m8_ua = @m.xdut.xm8.msky130_fd_pr__nfet_01v8[id]*1e6
* the reference's lvt pfets: every current that vdd_bias delivers
let id_m11_ua = @m.xdut.xm11.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let id_m12_ua = @m.xdut.xm12.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let id_m13_ua = @m.xdut.xm13.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let id_m16_ua = @m.xdut.xm16.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let id_m17_ua = @m.xdut.xm17.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let id_m18_ua = @m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let id_m22_ua = @m.xdut.xm22.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "id_m3_ua = $&id_m3_ua"
echo "id_m4_ua = $&id_m4_ua"
echo "id_m5_ua = $&id_m5_ua"
echo "id_m6_ua = $&id_m6_ua"
echo "id_m7_ua = $&id_m7_ua"
echo "id_m8_ua = $&id_m8_ua"
echo "id_m11_ua = $&id_m11_ua"
echo "id_m12_ua = $&id_m12_ua"
echo "id_m13_ua = $&id_m13_ua"
echo "id_m16_ua = $&id_m16_ua"
echo "id_m17_ua = $&id_m17_ua"
echo "id_m18_ua = $&id_m18_ua"
echo "id_m22_ua = $&id_m22_ua"
.endc
.end
