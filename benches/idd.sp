idd: mean avdd current of the running oscillator at bias trim codes 16, 0 and 31
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/ts_analog.spice
.include $ROOT/benches/common/drivers.spice

* The 10 uA reference comes from its own supply, so avdd carries the macro's current alone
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

* 5 ns steps and KLU, as in the start-up bench
.options num_threads=1 klu
.control
save v(avdd) i(vavdd)
op
let supply = v(avdd)
set supply_v = "$&supply"

tran 1n 30u 0 5n
meas tran mean avg i(vavdd) from=20u to=30u
set mean16 = "$&mean"
alter vtrim4 dc = 0
tran 1n 30u 0 5n
meas tran mean avg i(vavdd) from=20u to=30u
set mean0 = "$&mean"
alter vtrim0 dc = $supply_v
alter vtrim1 dc = $supply_v
alter vtrim2 dc = $supply_v
alter vtrim3 dc = $supply_v
alter vtrim4 dc = $supply_v
tran 1n 30u 0 5n
meas tran mean avg i(vavdd) from=20u to=30u
set mean31 = "$&mean"

let iavdd_ua = -1e6 * $mean16
let iavdd_code0_ua = -1e6 * $mean0
let iavdd_code31_ua = -1e6 * $mean31
print iavdd_ua iavdd_code0_ua iavdd_code31_ua
.endc
.end
