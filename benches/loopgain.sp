loopgain: small-signal loop gain of the oscillator at its zero-phase frequency, loop broken at the conveyor's y
.include $ROOT/benches/common/drivers.spice

Vavdd avdd 0 {vdd}
Vref reference 0 {vdd}
Iref reference ibias 10u
* en and sel held static through 1 kOhm
Ven en_source 0 {vdd}
Ren en_source en 1k
Vsel sel_source 0 0
Rsel sel_source sel 1k
* trim pins, static, through 1 kOhm like the other logic inputs
Vtrim0 trim0_source 0 0
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 0
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 0
Rtrim2 trim2_source trim2 1k
Vtrim3 trim3_source 0 0
Rtrim3 trim3_source trim3 1k
Vtrim4 trim4_source 0 {vdd}
Rtrim4 trim4_source trim4 1k
Xbias avdd 0 en ibias trim0 trim1 trim2 trim3 trim4 bias_ccii bias_vcm bias_comp bias_clamp ts_bias
Xvcm avdd 0 en bias_vcm vcm xref ts_vcm
Xccii avdd 0 en y_break x zn bias_ccii ts_ccii
Xbridge avdd 0 zn y x vcm xref sel ts_bridge
Xclamp avdd 0 zn vcm bias_clamp ts_clamp
Xservo avdd 0 zn vcm bias_clamp ts_servo
Xcomp avdd 0 en zn vcm bias_comp comp ts_comp
Xload comp avdd 0 bench_input

* Estimated wire loads: this bench is built of the schematic blocks, not the extracted core
Cwire_zn zn 0 20f
Cwire_y y 0 15f
Cwire_x x 0 15f
Cwire_vcm vcm 0 30f
Cwire_xref xref 0 15f

* Loop break: DC through the inductor, AC injected through the capacitor
Lbreak y y_break 1k
Cbreak probe y_break 1
Vprobe probe 0 dc 0 ac 1

.options num_threads=1
.control
save v(avdd) v(y) v(y_break)
op
let supply = v(avdd)
set supply_v = "$&supply"

* H and G at code 16, then G and H at code 0
ac dec 200 100k 10meg
let loop = v(y) / v(y_break)
meas ac f0 when vp(loop)=0
meas ac gain find vm(loop) at=f0
set gain_h = "$&gain"
set f0_h = "$&f0"
alter vsel dc = $supply_v
ac dec 200 100k 10meg
let loop = v(y) / v(y_break)
meas ac f0 when vp(loop)=0
meas ac gain find vm(loop) at=f0
set gain_g = "$&gain"
set f0_g = "$&f0"
alter vtrim4 dc = 0
ac dec 200 100k 10meg
let loop = v(y) / v(y_break)
meas ac f0 when vp(loop)=0
meas ac gain find vm(loop) at=f0
set gain_g0 = "$&gain"
alter vsel dc = 0
ac dec 200 100k 10meg
let loop = v(y) / v(y_break)
meas ac f0 when vp(loop)=0
meas ac gain find vm(loop) at=f0
set gain_h0 = "$&gain"

let loop_gain_h = $gain_h
let loop_gain_g = $gain_g
let loop_gain_h_code0 = $gain_h0
let loop_gain_g_code0 = $gain_g0
let f0_h_mhz = $f0_h / 1e6
let f0_g_mhz = $f0_g / 1e6
let gain_min = loop_gain_h
if loop_gain_g < gain_min
  let gain_min = loop_gain_g
end
if loop_gain_h_code0 < gain_min
  let gain_min = loop_gain_h_code0
end
if loop_gain_g_code0 < gain_min
  let gain_min = loop_gain_g_code0
end
print loop_gain_h loop_gain_g loop_gain_h_code0 loop_gain_g_code0 f0_h_mhz f0_g_mhz gain_min
.endc
.end
