dcop: DC level of zn against vcm with the oscillator enabled, each network
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/ts_analog.spice

Vavdd avdd 0 {vdd}
Vref reference 0 {vdd}
Iref reference ibias 10u
Ven en 0 {vdd}
Vsel sel 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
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
