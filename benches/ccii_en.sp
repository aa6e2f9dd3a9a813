ccii and vcm start-up from the enable edge
.options num_threads=1
Vdd avdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
Ibc bc 0 10u
Ibv bv 0 5u

X1 avdd 0 en bv vcm xref ts_vcm
X2 avdd 0 en vcm x zn bc ts_ccii
Rx x xref 20k
Rz zn vcm 80k
Cz zn vcm 0.3p

.control
tran 1n 4u
let dzn = v(zn) - v(vcm)
meas tran vcm_v find v(vcm) at=4u
meas tran zn_end find dzn at=4u
let err = abs(dzn - zn_end)
meas tran t_settle when err=5m fall=last
let t_settle_ns = (t_settle - 100n)*1e9
let zn_offset_mv = zn_end*1e3
print vcm_v zn_offset_mv t_settle_ns
.endc
.end
