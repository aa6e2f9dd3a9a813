clamp_dc: ts_clamp current against zn - vcm, zn capacitance and supply current
.options num_threads=1

VDD avdd 0 {vdd}
VCM vcm 0 {vdd/2}
IB bias 0 2u
VZ zns vcm DC 0 AC 1
RZ zns zn 100
X1 avdd 0 zn vcm bias ts_clamp

.control
op
let idd_ua = -i(vdd)/1u
let ivcm_na = i(vcm)/1n
print idd_ua ivcm_na

ac lin 1 1meg 1meg
let c_zn_ff = -imag(i(vz))/(2*pi*1meg)/1f
print c_zn_ff

dc vz -0.5 0.5 0.002
let iz = -i(vz)
meas dc v_on_pos_1u when iz=1u
meas dc v_on_pos_5u when iz=5u
meas dc v_on_neg_1u when iz=-1u
meas dc v_on_neg_5u when iz=-5u
.endc
.end
