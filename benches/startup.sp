startup: enable step as the only kick, each network, and the trim's end codes on H
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/ts_analog.spice
.include $ROOT/benches/common/drivers.spice

Vavdd avdd 0 {vdd}
Vref reference 0 {vdd}
Iref reference ibias 10u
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
Vsel sel_l 0 0
Ven en_l 0 pwl(0 0 100n 0 100.1n {vdd})
Xen en_l en avdd 0 bench_buffer
Xsel sel_l sel avdd 0 bench_buffer
Xanalog avdd 0 en sel ibias trim0 trim1 trim2 trim3 trim4 comp ts_analog
Xload comp avdd 0 bench_input

* 5 ns steps and KLU give the same settling times and amplitudes to 1e-4 V in a third of the CPU time
.options num_threads=1 klu
.control
save v(avdd) v(comp) v(xanalog.zn) v(xanalog.y) v(xanalog.vcm)
set wr_singlescale
set wr_vecnames
op
let supply = v(avdd)
set supply_v = "$&supply"

* H at code 16
tran 1n 45u 0 5n
wrdata startup_h.txt v(comp) v(xanalog.zn) v(xanalog.y) v(xanalog.vcm)

* G at code 16
alter vsel dc = $supply_v
tran 1n 45u 0 5n
wrdata startup_g.txt v(comp) v(xanalog.zn) v(xanalog.y) v(xanalog.vcm)

* H at code 0
alter vsel dc = 0
alter vtrim4 dc = 0
tran 1n 45u 0 5n
wrdata startup_code0.txt v(comp) v(xanalog.zn) v(xanalog.y) v(xanalog.vcm)

* H at code 31
alter vtrim0 dc = $supply_v
alter vtrim1 dc = $supply_v
alter vtrim2 dc = $supply_v
alter vtrim3 dc = $supply_v
alter vtrim4 dc = $supply_v
tran 1n 45u 0 5n
wrdata startup_code31.txt v(comp) v(xanalog.zn) v(xanalog.y) v(xanalog.vcm)
.endc
.end
