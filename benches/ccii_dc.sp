ccii DC transfer: y swept vcm +-0.2 V, y-to-x gain and its flatness, z swing
.options num_threads=1
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Vcm vcm 0 {vdd/2}
.param ibias_ua=10
Ibias bias 0 {ibias_ua*1u}

Vy yin vcm 0
Ry yin y 10
X1 avdd 0 en y x z bias ts_ccii
Rx x xref 20k
Vzs zs vcm 0
Rz z zs 80k

* xref from an unloaded copy
Vddr avddr 0 {vdd}
Ibiasr biasr 0 {ibias_ua*1u}
X2 avddr 0 en vcm xr zr biasr ts_ccii
Rzr zr vcm 80k
Exr xref 0 xr 0 1

.control
dc vy -0.2 0.2 0.005
let g = deriv(v(x))
meas dc gain find g at=0
meas dc gmax max g from=-0.16 to=0.16
meas dc gmin min g from=-0.16 to=0.16
let gain_dev_pct = 100*max(abs(gmax - gain), abs(gmin - gain))/gain
print gain gain_dev_pct

* z held by a stiff source and stepped over vcm +-0.35 V with y at vcm
alter rz = 1
alter vy dc = 0
dc vzs -0.4 0.4 0.05
let iz = -i(vzs)
meas dc iz_lo find iz at=-0.35
meas dc iz_hi find iz at=0.35
meas dc iz_mid find iz at=0
let ro_swing_mohm = 0.7/abs(iz_lo - iz_hi)*1e-6
let iz0_ua = iz_mid*1e6
print ro_swing_mohm iz0_ua
.endc
.end
