clamp_tran: ideal CCII, ts_bridge and ts_clamp started by a current kick
.options num_threads=1
.param rx=600 alpha=0.99 ro=2meg cz=0.1p

* supplies and references
VDD avdd 0 {vdd}
VCM vcm 0 {vdd/2}
VXR xref 0 {vdd/2}

* sel low on XH, high on XG
VSH selh_src 0 PULSE(0 {vdd} 1 1n 1n 1 2)
RSH selh_src selh 100
VSG selg_src 0 PULSE({vdd} 0 1 1n 1n 1 2)
RSG selg_src selg 100

* H oscillator
EXH xfh vcm yh vcm 1
RXH xfh xsh {rx}
VIXH xsh xh 0
FZH vcm znh VIXH {alpha}
ROH znh vcm {ro}
CZH znh vcm {cz}
IKH vcm znh PULSE(0 2u 10n 1n 1n 100n 1)
XH avdd 0 znh yh xh vcm xref selh ts_bridge
IBH bh 0 2u
XCH avdd 0 znh vcm bh ts_clamp

* G oscillator
EXG xfg vcm yg vcm 1
RXG xfg xsg {rx}
VIXG xsg xg 0
FZG vcm zng VIXG {alpha}
ROG zng vcm {ro}
CZG zng vcm {cz}
IKG vcm zng PULSE(0 2u 10n 1n 1n 100n 1)
XG avdd 0 zng yg xg vcm xref selg ts_bridge
IBG bg 0 2u
XCG avdd 0 zng vcm bg ts_clamp

.tran 2n 50u 0 2n
.save v(znh) v(yh) v(zng) v(yg) v(vcm)

.control
let tstop = 50u
run
let dzh = v(znh)-v(vcm)
let dyh = v(yh)-v(vcm)
let dzg = v(zng)-v(vcm)
let dyg = v(yg)-v(vcm)

* amplitudes over the last 5 us
let t1 = tstop-5u
meas tran znh_max max dzh from=$&t1 to=$&tstop
meas tran znh_min min dzh from=$&t1 to=$&tstop
meas tran yh_max max dyh from=$&t1 to=$&tstop
meas tran yh_min min dyh from=$&t1 to=$&tstop
meas tran zng_max max dzg from=$&t1 to=$&tstop
meas tran zng_min min dzg from=$&t1 to=$&tstop
meas tran yg_max max dyg from=$&t1 to=$&tstop
meas tran yg_min min dyg from=$&t1 to=$&tstop
let zn_amp_v_h = (znh_max-znh_min)/2
let y_amp_v_h = (yh_max-yh_min)/2
let zn_amp_v_g = (zng_max-zng_min)/2
let y_amp_v_g = (yg_max-yg_min)/2
let zn_dc_mv_h = 1000*(znh_max+znh_min)/2
let zn_dc_mv_g = 1000*(zng_max+zng_min)/2

* ten periods from 20 us before the end
let t2 = tstop-20u
meas tran tp_h trig dzh val=0 rise=1 td=$&t2 targ dzh val=0 rise=11 td=$&t2
meas tran tp_g trig dzg val=0 rise=1 td=$&t2 targ dzg val=0 rise=11 td=$&t2
let f_h_mhz = 10/tp_h/1meg
let f_g_mhz = 10/tp_g/1meg
let ratio_th_tg = tp_h/tp_g

* drift of the peak over the last 10 us
let t3 = tstop-15u
let t4 = tstop-10u
meas tran zh_early max dzh from=$&t3 to=$&t4
meas tran zg_early max dzg from=$&t3 to=$&t4
let drift_pct_h = 100*(znh_max/zh_early-1)
let drift_pct_g = 100*(zng_max/zg_early-1)

print zn_amp_v_h y_amp_v_h zn_amp_v_g y_amp_v_g
print f_h_mhz f_g_mhz ratio_th_tg
print zn_dc_mv_h zn_dc_mv_g drift_pct_h drift_pct_g
.endc
.end
