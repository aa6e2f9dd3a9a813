vcm and ccii together: zn offset from vcm with Rx returned to xref
.options num_threads=1
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Ibc bc 0 10u
Ibv bv 0 5u

X1 avdd 0 en bv vcm xref ts_vcm
X2 avdd 0 en vcm x zn bc ts_ccii
Rx x xref 20k
Rz zn vcm 80k

.control
op
let zn_offset_mv = (v(zn) - v(vcm))*1e3
let x_xref_mv = (v(x) - v(xref))*1e3
print zn_offset_mv x_xref_mv
.endc
.end
