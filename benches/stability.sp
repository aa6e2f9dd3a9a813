stability: loop gain of every feedback loop in ts_ccii and ts_vcm, each with its real load
.options num_threads=1

* Conveyor follower, broken at the M1 drain (current injection into node a)
Vdd_c avdd_c 0 {vdd}
Ven_c en_c 0 {vdd}
Vcm_c vcm_c 0 {vdd/2}
Ibias_c bias_c 0 10u
Vy_c y_c vcm_c 0

* follower with the loop opened: L carries the DC, C grounds the M1 drain at AC
X1_c avdd_c 0 en_c y_c x_c a_c d_c bias_c pcas_c nb_c ts_ccii_follower
Lbrk_c d_c a_c 1g
Cbrk_c d_c dac_c 1
Vret_c dac_c 0 0
Iinj_c 0 a_c dc 0 ac 1
Rx_c x_c xref_c 20k

* gate load of the z mirror pair (Mz, Mzb), which ts_ccii adds on node a
XMzl_c avdd_c a_c avdd_c avdd_c sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMzlb_c avdd_c a_c avdd_c avdd_c sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* xref from an unloaded copy
Vddr_c avddr_c 0 {vdd}
Ibiasr_c biasr_c 0 10u
X2_c avddr_c 0 en_c vcm_c xr_c zr_c biasr_c ts_ccii
Rzr_c zr_c vcm_c 80k
Exr_c xref_c 0 xr_c 0 1

* vcm buffer (outer and inner loops) and the xref replica
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Ibias bias 0 5u

* buffer with both loops open at AC; the outer one at the amplifier input (voltage),
* the inner one at the follower drain (current)
X1 avdd 0 en bias vcm xref fb d d1 ts_vcm_core
Lfb vcm fb 1g
Cfb fb vt 1
Vt vt 0 dc 0 ac 0
Ld d d1 1g
Cd d dac 1
Vret dac 0 0
Iinj 0 d1 dc 0 ac 0
Vq q 0 {vdd/2}
Rz vcm q 80k
Rp vcm q 80k
Cp vcm q 2.4p
Vxq xq 0 0.4
Rx xref xq 20k

* replica alone, opened at its follower drain
Vddr avddr 0 {vdd}
Ibr br 0 5u
X2 avddr 0 en vcmr xr ar dr br pcasr nbr ts_vcm_replica
Vcmr vcmr 0 {vdd/2}
Lr dr ar 1g
Cr dr drac 1
Vretr drac 0 0
Iinjr 0 ar dc 0 ac 0
Vxrq xrq 0 0.4
Rxr xr xrq 20k

* keeps ts_vcm in the netlist
Vddk avddk 0 {vdd}
Ibk bk 0 5u
X3 avddk 0 en bk vk xk ts_vcm

.control
op
let vx0 = v(xref)
let vxr0 = v(xr)
alter vxq dc = $&vx0
alter vxrq dc = $&vxr0

* conveyor loop
ac dec 40 10k 10g
let t = -i(vret_c)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_ccii when tdb=0
meas ac ph_ccii find tph when tdb=0
set ph_ccii = "$&ph_ccii"
alter iinj_c acmag=0

* vcm outer loop
alter vt acmag=1
ac dec 40 100 1g
let t = -v(vcm)/v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_outer when tdb=0
meas ac ph_outer find tph when tdb=0
set ph_outer = "$&ph_outer"

* inner loop
alter vt acmag=0
alter iinj acmag=1
ac dec 40 10k 10g
let t = -i(vret)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_inner when tdb=0
meas ac ph_inner find tph when tdb=0
set ph_inner = "$&ph_inner"

* replica loop
alter iinj acmag=0
alter iinjr acmag=1
ac dec 40 10k 10g
let t = -i(vretr)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_replica when tdb=0
meas ac ph_replica find tph when tdb=0
set ph_replica = "$&ph_replica"

let pm_ccii_deg = 180 + $ph_ccii
let pm_vcm_outer_deg = 180 + $ph_outer
let pm_vcm_inner_deg = 180 + $ph_inner
let pm_replica_deg = 180 + $ph_replica
let phase_margin_deg = min(pm_ccii_deg, min(pm_vcm_outer_deg, min(pm_vcm_inner_deg, pm_replica_deg)))
print pm_ccii_deg pm_vcm_outer_deg pm_vcm_inner_deg pm_replica_deg phase_margin_deg
.endc
.end

