dcop: DC level of zn against vcm with the oscillator enabled, each network
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/ts_analog.spice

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
Xanalog avdd 0 en sel ibias trim0 trim1 trim2 trim3 trim4 comp ts_analog

.options num_threads=1
.control
save v(avdd) v(xanalog.zn) v(xanalog.vcm) v(xanalog.x) v(xanalog.xref)
op
let offset = (v(xanalog.zn) - v(xanalog.vcm)) * 1000
let x_offset = (v(xanalog.x) - v(xanalog.xref)) * 1000
set offset_h = "$&offset"
set x_offset_h = "$&x_offset"
let supply = v(avdd)
set supply_v = "$&supply"
alter vsel dc = $supply_v
op
let offset_g = (v(xanalog.zn) - v(xanalog.vcm)) * 1000
let offset_h = $offset_h
let x_offset_h_mv = $x_offset_h
let vcm_v = v(xanalog.vcm)
let zn_offset_mv = offset_g
if abs(offset_h) > abs(offset_g)
  let zn_offset_mv = offset_h
end
print offset_h offset_g x_offset_h_mv vcm_v zn_offset_mv
.endc
.end
