top: whole thermosensor with the logic in d_cosim, one conversion
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/ts_analog.spice
.include $ROOT/benches/common/drivers.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref avdd ibias 10u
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
Xload comp dvdd 0 bench_input

* The 100 MHz clock runs inside the co-simulated logic (tb/ts_logic_top.sv), edges at 7.5 ns + k 5 ns.
* This triangle drives nothing. Its corners put a breakpoint on every clock edge, where the logic's
* outputs change, so the analog step never passes one and ngspice never backs up behind Icarus
* (which prints "time reversal in Icarus Shim VPI").
Vedges edges 0 pulse(0 1 2.5n 5n 5n 0 10n)
Redges edges 0 1meg
Vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
Rreset reset_source rst_n 1k
Creset rst_n 0 20f
Vstart start_source 0 pwl(0 0 40n 0 40.1n {vdd} 140n {vdd} 140.1n 0)
Rstart start_source start 1k
Cstart start 0 20f

.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ts_logic_top.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
Ain [rst_n start comp] [rst_d start_d comp_d] to_digital
Alogic [rst_d start_d comp_d] [en_d sel_d done_d error_d] logic_core
Aout [en_d sel_d done_d error_d] [en_l sel_l done error] to_analog
Xen en_l en dvdd 0 bench_buffer
Xsel sel_l sel dvdd 0 bench_buffer
Rdone done 0 1meg
Rerror error 0 1meg

* KLU gives the same counts as the sparse solver here in three quarters of the CPU time
.options num_threads=1 klu
.control
save v(comp) v(done)
* done is a rail-to-rail logic output, so any threshold between the rails at 1.62 V serves
stop when v(done) > 0.8
* A 1.25 ns limit puts four steps in each clock half-period. At 2 ns the tt run on the drawn
* core of c4d4402 abandoned one step after Icarus had run to its end (time reversal at 244.08 us).
tran 1n 330u 0 1.25n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(comp)
.endc
.end
