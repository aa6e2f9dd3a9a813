bias_dc: ts_bias output currents at trim codes 0, 16 and 31, and over output voltage
.param vlow=0.3

Vdd avdd 0 {vdd}
Vload vload 0 {vdd}
Vref vref 0 {vdd}
Vhigh high 0 {vdd}
Ven en 0 {vdd}

* block-side loads: lvt pfet diodes to the supply, through ammeters
.subckt loads vload ccii vcm comp clamp
Vccii vload sccii 0
XPCCII ccii ccii sccii vload sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vvcm vload svcm 0
XPVCM vcm vcm svcm vload sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcomp vload scomp 0
XPCOMP comp comp scomp vload sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vclamp vload sclamp 0
XPCLAMP clamp clamp sclamp vload sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* code 0
Iref0 vref ibias0 10u
X0 avdd 0 en ibias0 0 0 0 0 0 ccii0 vcm0 comp0 clamp0 ts_bias
XL0 vload ccii0 vcm0 comp0 clamp0 loads

* code 16
Iref16 vref ibias16 10u
X16 avdd 0 en ibias16 0 0 0 0 high ccii16 vcm16 comp16 clamp16 ts_bias
XL16 vload ccii16 vcm16 comp16 clamp16 loads

* code 31
Iref31 vref ibias31 10u
X31 avdd 0 en ibias31 high high high high high ccii31 vcm31 comp31 clamp31 ts_bias
XL31 vload ccii31 vcm31 comp31 clamp31 loads

* trim code stepped from 0 to 31
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Ireft vref ibiast 10u
XT avdd 0 en ibiast t0 t1 t2 t3 t4 cciit vcmt compt clampt ts_bias
XLT vload cciit vcmt compt clampt loads

* disabled, code 16
Voff off 0 0
Vdoff avdd_off 0 {vdd}
Ireff vref ibiasf 10u
XF avdd_off 0 off ibiasf 0 0 0 0 high cciif vcmf compf clampf ts_bias
XLF vload cciif vcmf compf clampf loads

* code 16 with every output forced from vlow to vdd - 0.5
Vsweep sweep 0 0
Esweep span 0 sweep 0 {vdd-0.5-vlow}
Vlow vout span {vlow}
Irefs vref ibiass 10u
Vdds avdd_sweep 0 {vdd}
XS avdd_sweep 0 en ibiass 0 0 0 0 high cciis vcms comps clamps ts_bias
Vsccii vout cciis 0
Vsvcm vout vcms 0
Vscomp vout comps 0
Vsclamp vout clamps 0

.options num_threads=1
.control
* trim steps, each must be positive
let vh = @vdd[dc]
let code = 0
let ib = vector(32)
while code < 32
  alter Vt0 dc = (code - 2*floor(code/2))*vh
  alter Vt1 dc = (floor(code/2) - 2*floor(code/4))*vh
  alter Vt2 dc = (floor(code/4) - 2*floor(code/8))*vh
  alter Vt3 dc = (floor(code/8) - 2*floor(code/16))*vh
  alter Vt4 dc = floor(code/16)*vh
  op
  let ib[code] = i(v.xlt.vccii)*1e6
  let code = code + 1
end
let steps = ib[1,31] - ib[0,30]
let trim_step_min_ua = vecmin(steps)
let trim_step_max_ua = vecmax(steps)
print trim_step_min_ua trim_step_max_ua

* outputs and supply
op
let ib_ccii_code0_ua = i(v.xl0.vccii)*1e6
let ib_ccii_code16_ua = i(v.xl16.vccii)*1e6
let ib_ccii_code31_ua = i(v.xl31.vccii)*1e6
let ib_vcm_ua = i(v.xl16.vvcm)*1e6
let ib_comp_ua = i(v.xl16.vcomp)*1e6
let ib_clamp_ua = i(v.xl16.vclamp)*1e6
let iavdd_ua = -i(Vdd)*1e6/4
let ioff_ua = (i(v.xlf.vccii) + i(v.xlf.vvcm) + i(v.xlf.vcomp) + i(v.xlf.vclamp))*1e6
let iavdd_off_ua = -i(Vdoff)*1e6
print ib_ccii_code0_ua ib_ccii_code16_ua ib_ccii_code31_ua
print ib_vcm_ua ib_comp_ua ib_clamp_ua
print iavdd_ua ioff_ua iavdd_off_ua

dc Vsweep 0 1 0.05
let dev_ccii_pct = vecmax(abs(i(Vsccii)/10e-6 - 1))*100
let dev_vcm_pct = vecmax(abs(i(Vsvcm)/5e-6 - 1))*100
let dev_comp_pct = vecmax(abs(i(Vscomp)/5e-6 - 1))*100
let dev_clamp_pct = vecmax(abs(i(Vsclamp)/2e-6 - 1))*100
print dev_ccii_pct dev_vcm_pct dev_comp_pct dev_clamp_pct
let dev_pct = dev_ccii_pct
if dev_vcm_pct > dev_pct
  let dev_pct = dev_vcm_pct
end
if dev_comp_pct > dev_pct
  let dev_pct = dev_comp_pct
end
if dev_clamp_pct > dev_pct
  let dev_pct = dev_clamp_pct
end
print dev_pct
.endc
.end
