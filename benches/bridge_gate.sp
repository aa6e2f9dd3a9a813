bridge_gate: resistance of each closed switch as a share of its arm
.options num_threads=1

* supplies and references
VDD avdd 0 {vdd}
VCM vcm 0 {vdd/2}
VXR xref 0 {vdd/2}
VXRL xreflo 0 {vdd/2-0.2}
VXRH xrefhi 0 {vdd/2+0.2}

* sel low on XH, high on XG
VSH selh_src 0 PULSE(0 {vdd} 1 1n 1n 1 2)
RSH selh_src selh 100
VSG selg_src 0 PULSE({vdd} 0 1 1n 1n 1 2)
RSG selg_src selg 100

* test currents into the hard-wired ends
IZH vcm znh 1u
IYH vcm yh 1u
IXH xref xh 2u
IZG vcm zng 1u
IYG vcm yg 1u
IXG xref xg 2u

XH avdd 0 znh yh xh vcm xref selh ts_bridge
XG avdd 0 zng yg xg vcm xref selg ts_bridge

* Rx gate with the follower offset at either end of +-0.2 V
IXL xreflo xl 2u
IXU xrefhi xu 2u
XL avdd 0 znl yl xl vcm xreflo selh ts_bridge
XU avdd 0 znu yu xu vcm xrefhi selh ts_bridge

.control
op

* arms, hard-wired end to vcm or xref
let rz_h_kohm = (v(znh)-v(vcm))/1u/1k
let rp_h_kohm = (v(yh)-v(vcm))/1u/1k
let rx_h_kohm = (v(xh)-v(xref))/2u/1k
let rz_g_kohm = (v(zng)-v(vcm))/1u/1k
let rp_g_kohm = (v(yg)-v(vcm))/1u/1k
let rx_g_kohm = (v(xg)-v(xref))/2u/1k

* closed switches
let gate_z_h_ohm = (v(xh.zh_end)-v(vcm))/1u
let gate_p_h_ohm = (v(xh.ph_end)-v(vcm))/1u
let gate_x_h_ohm = (v(xh.xh_end)-v(xref))/2u
let gate_z_g_ohm = (v(xg.zg_end)-v(vcm))/1u
let gate_p_g_ohm = (v(xg.pg_end)-v(vcm))/1u
let gate_x_g_ohm = (v(xg.xg_end)-v(xref))/2u

let pct = vector(6)
let pct[0] = 0.1*gate_z_h_ohm/rz_h_kohm
let pct[1] = 0.1*gate_p_h_ohm/rp_h_kohm
let pct[2] = 0.1*gate_x_h_ohm/rx_h_kohm
let pct[3] = 0.1*gate_z_g_ohm/rz_g_kohm
let pct[4] = 0.1*gate_p_g_ohm/rp_g_kohm
let pct[5] = 0.1*gate_x_g_ohm/rx_g_kohm
let gate_pct = vecmax(pct)

let gate_x_pct_lo = 100*(v(xl.xh_end)-v(xreflo))/(v(xl)-v(xreflo))
let gate_x_pct_hi = 100*(v(xu.xh_end)-v(xrefhi))/(v(xu)-v(xrefhi))

print gate_pct
print rz_h_kohm rp_h_kohm rx_h_kohm rz_g_kohm rp_g_kohm rx_g_kohm
print gate_z_h_ohm gate_p_h_ohm gate_x_h_ohm gate_z_g_ohm gate_p_g_ohm gate_x_g_ohm
print gate_x_pct_lo gate_x_pct_hi
.endc
.end
