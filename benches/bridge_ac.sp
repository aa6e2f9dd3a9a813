bridge_ac: small-signal loop gain of an ideal CCII around ts_bridge, broken at y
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

* test drive in place of y, the ideal y input draws no current
VT yt vcm DC 0 AC 1

* ideal conveyor for H
EXH xfh vcm yt vcm 1
RXH xfh xsh {rx}
VIXH xsh xh 0
FZH vcm znh VIXH {alpha}
ROH znh vcm {ro}
CZH znh vcm {cz}
XH avdd 0 znh yh xh vcm xref selh ts_bridge

* ideal conveyor for G
EXG xfg vcm yt vcm 1
RXG xfg xsg {rx}
VIXG xsg xg 0
FZG vcm zng VIXG {alpha}
ROG zng vcm {ro}
CZG zng vcm {cz}
XG avdd 0 zng yg xg vcm xref selg ts_bridge

.control
ac dec 400 100k 10meg

meas ac f0_h when vp(yh)=0
meas ac f0_g when vp(yg)=0
meas ac loop_gain_h find vm(yh) at=f0_h
meas ac loop_gain_g find vm(yg) at=f0_g

let f0_h_mhz = f0_h/1meg
let f0_g_mhz = f0_g/1meg
print loop_gain_h loop_gain_g f0_h_mhz f0_g_mhz
.endc
.end
