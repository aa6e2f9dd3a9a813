ccii small-signal: rx, alpha, y-to-z lag, z output resistance, supply current
.options num_threads=1
.param ibias_ua=10
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias bias 0 {ibias_ua*1u}

* conveyor under test
Vy yin vcm dc 0 ac 1
Ry yin y 10
X1 avdd 0 en y x z bias ts_ccii
Vxm x xm 0
Rx xm xref 20k
Ixt 0 x dc 0 ac 0
Vzm z zm 0
Rz zm vcm 80k
Cz zm vcm 0.3p
Izt 0 z dc 0 ac 0

* xref from an unloaded copy, so the follower offset drops across no resistor
Vddr avddr 0 {vdd}
Ibiasr biasr 0 {ibias_ua*1u}
X2 avddr 0 en vcm xr zr biasr ts_ccii
Rzr zr vcm 80k
Exr xref 0 xr 0 1

.control
op
let iavdd_ua = -i(vdd)*1e6
let vx_v = v(x)
let vz_off_mv = (v(z) - v(vcm))*1e3
print iavdd_ua vx_v vz_off_mv

* y to x and z
ac dec 1 1k 1meg
let alpha_load = real(i(vzm)[0]/i(vxm)[0])
let lag_deg = -180/pi*cph(i(vzm)[3]/v(y)[3])
let lag_x_deg = -180/pi*cph(i(vxm)[3]/v(y)[3])
let gain = real(v(x)[0]/v(y)[0])
print alpha_load lag_deg lag_x_deg gain

* x output resistance
alter vy acmag=0
alter ixt acmag=1
ac dec 1 1k 1meg
let zx = real(v(x)[0])
let rx_ohm = 1/(1/zx - 1/20k)
print rx_ohm

* z output resistance; alpha is the Norton ratio, with the Rz/Ro share taken out
alter ixt acmag=0
alter izt acmag=1
ac dec 1 1k 1meg
let zz = real(v(z)[0])
let ro_z_mohm = 1e-6/(1/zz - 1/80k)
let alpha = ac1.alpha_load*(1 + 0.08/ro_z_mohm)
print ro_z_mohm alpha

* lag of the short-circuit z current
alter izt acmag=0
alter vy acmag=1
alter rz = 1
alter cz = 1e-18
ac dec 1 1k 1meg
let lag_short_deg = -180/pi*cph(i(vzm)[3]/v(y)[3])
print lag_short_deg

* disabled, bias sources off as ts_bias would be
alter ven dc=0
alter ibias dc=0
alter ibiasr dc=0
op
let ioff_ua = -i(vdd)*1e6
print ioff_ua
.endc
.end
