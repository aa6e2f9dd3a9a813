vcm buffer: output impedance at 1 MHz, vcm level, replica output resistance
.options num_threads=1
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Ibias bias 0 5u
X1 avdd 0 en bias vcm xref ts_vcm

* bridge returns on vcm, to a quiet source at vdd/2
Vq q 0 {vdd/2}
Rz vcm q 80k
Rp vcm q 80k
Cp vcm q 2.4p
Ivt 0 vcm dc 0 ac 0

* Rx on xref, returned to a source set to the xref level found at the first op
Vxq xq 0 0.4
Rx xref xq 20k
Ixt 0 xref dc 0 ac 0

.control
op
let vx0 = v(xref)
alter vxq dc = $&vx0
op
let iavdd_ua = -i(vdd)*1e6
let vcm_v = v(vcm)
let vcm_err_mv = (v(vcm) - v(q))*1e3
let xref_v = v(xref)
print iavdd_ua vcm_v vcm_err_mv xref_v
alter ivt acmag=1
ac dec 1 1k 1meg
let zout_ohm = mag(v(vcm)[3])
let zlow_ohm = mag(v(vcm)[0])
print zout_ohm zlow_ohm
alter ivt acmag=0
alter ixt acmag=1
ac dec 1 1k 1meg
let zx = real(v(xref)[0])
let rout_ohm = 1/(1/zx - 1/20k)
let zx1m = mag(v(xref)[3])
print rout_ohm zx1m

* disabled
alter ven dc=0
alter ibias dc=0
op
let ioff_ua = -i(vdd)*1e6
print ioff_ua
.endc
.end
