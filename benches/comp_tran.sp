comp_tran: ts_comp delay, duty and supply current with a 1 MHz sine through 50 kOhm
.param vcm={vdd/2}
.param ton=1u

* supplies and enable
Vdd avdd 0 {vdd}
Vdd2 avdd2 0 {vdd}
Vlogic vlogic 0 {vdd}
Ven en 0 PWL(0 0 {ton} 0 {ton+5n} {vdd})
Vinn inn 0 {vcm}

* ts_bias sink, off with en
Ibias1 bias1 0 PWL(0 0 {ton} 0 {ton+5n} 5u)
Ibias2 bias2 0 PWL(0 0 {ton} 0 {ton+5n} 5u)

* zn as a sine through 50 kOhm, small and large amplitude
Vsig1 src1 0 SIN({vcm} 0.15 1MEG)
R1 src1 inp1 50k
Vsig2 src2 0 SIN({vcm} 0.35 1MEG)
R2 src2 inp2 50k

X1 avdd 0 en inp1 inn bias1 comp1 ts_comp
X2 avdd2 0 en inp2 inn bias2 comp2 ts_comp

* logic input load
C1 comp1 0 10f
XL1P load1 comp1 vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1N load1 comp1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
C2 comp2 0 10f
XL2P load2 comp2 vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2N load2 comp2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

.options num_threads=1
.control
save v(avdd) v(inp1) v(inp2) v(inn) v(comp1) v(comp2) i(Vdd)
tran 0.2n 8u 0 0.5n
let vhalf = v(avdd)[0]/2
let vc = v(inn)[0]
meas tran ioff avg i(Vdd) from=0.5u to=0.9u
meas tran compoff max v(comp1) from=0.2u to=0.9u
meas tran iavg avg i(Vdd) from=5u to=8u
* one period after settling; inp crosses vcm rising at 5 us and falling at 5.5 us
meas tran tin_r1 when v(inp1)=vc rise=1 from=4.8u
meas tran tout_r1 when v(comp1)=vhalf rise=1 from=4.8u
meas tran tin_f1 when v(inp1)=vc fall=1 from=5.3u
meas tran tout_f1 when v(comp1)=vhalf fall=1 from=5.3u
meas tran tout_r1b when v(comp1)=vhalf rise=1 from=5.8u
meas tran tin_r2 when v(inp2)=vc rise=1 from=4.8u
meas tran tout_r2 when v(comp2)=vhalf rise=1 from=4.8u
meas tran tin_f2 when v(inp2)=vc fall=1 from=5.3u
meas tran tout_f2 when v(comp2)=vhalf fall=1 from=5.3u
meas tran tout_r2b when v(comp2)=vhalf rise=1 from=5.8u
let delay_rise_150mv_ns = (tout_r1 - tin_r1)*1e9
let delay_fall_150mv_ns = (tout_f1 - tin_f1)*1e9
let duty_150mv_pct = 100*(tout_f1 - tout_r1)/(tout_r1b - tout_r1)
let delay_rise_350mv_ns = (tout_r2 - tin_r2)*1e9
let delay_fall_350mv_ns = (tout_f2 - tin_f2)*1e9
let duty_350mv_pct = 100*(tout_f2 - tout_r2)/(tout_r2b - tout_r2)
let iavdd_ua = -iavg*1e6
let iavdd_off_ua = -ioff*1e6
let comp_off_v = compoff
print delay_rise_150mv_ns delay_fall_150mv_ns duty_150mv_pct
print delay_rise_350mv_ns delay_fall_350mv_ns duty_350mv_pct
print iavdd_ua iavdd_off_ua comp_off_v
.endc
.end
