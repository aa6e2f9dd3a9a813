* ts_bridge for the period accounting (analysis only): the on network alone, ideal resistors of the units' own value, the kit model's body capacitance kept (H)
* Each unit keeps the two p2ps halves that the res_high_po model puts at its ends, at the model's own width.
.subckt ts_bridge avdd avss zn y x vcm xref sel
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS zn y sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XCP y vcm sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
RRZH1 zn zh1 {ideal_unit_h}
XCRZH1_0 zn avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRZH1_1 zh1 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRZH2 zh1 zh2 {ideal_unit_h}
XCRZH2_0 zh1 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRZH2_1 zh2 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRZH3 zh2 zh3 {ideal_unit_h}
XCRZH3_0 zh2 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRZH3_1 zh3 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRZH4 zh3 zh4 {ideal_unit_h}
XCRZH4_0 zh3 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRZH4_1 zh4 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRZH5 zh4 zh_end {ideal_unit_h}
XCRZH5_0 zh4 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRZH5_1 zh_end avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRPH1 y ph1 {ideal_unit_h}
XCRPH1_0 y avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRPH1_1 ph1 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRPH2 ph1 ph2 {ideal_unit_h}
XCRPH2_0 ph1 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRPH2_1 ph2 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRPH3 ph2 ph3 {ideal_unit_h}
XCRPH3_0 ph2 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRPH3_1 ph3 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRPH4 ph3 ph_end {ideal_unit_h}
XCRPH4_0 ph3 avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRPH4_1 ph_end avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
RRXH1 x xh_end {ideal_unit_h}
XCRXH1_0 x avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XCRXH1_1 xh_end avss sky130_fd_pr__model__parasitic__cap_p2ps w={1.41 - 0.001 + 2e6 * sw_polycd} l=87.71 m=0.5
XSZHN zh_end sel_b vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSZHP zh_end sel_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSPHN ph_end sel_b vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSPHP ph_end sel_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSXHN xh_end sel_b xref xref sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=69.6 as=69.6 pd=489.28 ps=489.28
XSXHP xh_end sel_t xref xref sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
.ends ts_bridge
