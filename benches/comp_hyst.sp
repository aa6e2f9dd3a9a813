comp_hyst: ts_comp trip points with a slow triangle through 50 kOhm
.param vcm={vdd/2}

Vdd avdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Ven en 0 {vdd}
Vinn inn 0 {vcm}
Ibias bias 0 5u

* triangle of +-60 mV around vcm, 0.3 mV/us
Vsig src 0 PWL(0 {vcm-0.06} 400u {vcm+0.06} 800u {vcm-0.06})
R1 src inp 50k

X1 avdd 0 en inp inn bias comp ts_comp

C1 comp 0 10f
XLP load comp vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN load comp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

.options num_threads=1
.control
save v(avdd) v(inp) v(inn) v(comp)
tran 50n 800u 0 50n
let vhalf = v(avdd)[0]/2
let vc = v(inn)[0]
meas tran trise when v(comp)=vhalf rise=1 from=10u
meas tran tfall when v(comp)=vhalf fall=1 from=410u
meas tran vup find v(inp) at=trise
meas tran vdown find v(inp) at=tfall
let hyst_mv = (vup - vdown)*1e3
let offset_mv = ((vup + vdown)/2 - vc)*1e3
print hyst_mv offset_mv
.endc
.end
