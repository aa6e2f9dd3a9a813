* ts_clamp: anti-parallel MOS clamp from zn to vcm, gates biased from threshold replicas
.subckt ts_clamp avdd avss zn vcm bias

* pfet mirror from the 2 uA that ts_bias sinks
* Every mirror and sink is built from 1 um fingers, because the lvt narrow-width shift
* otherwise unbalances the two offset currents by 0.5 uA. L=4 keeps the copies flat over Vds.
XMPB bias bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMPN gn bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS sp bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XMPR nref bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet sinks, same fingers as the pfet copies
XMNR nref nref avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG gp nref avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS sn nref avss avss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* offset resistors
* About 0.85 uA flows from sp through vcm into sn, putting both about 0.22 V off vcm.
* The two currents cancel in vcm to within 0.1 uA.
* Each is six 89.07 um pieces in series, interleaved in the layout. Each piece carries its own
* head, so the pieces are shorter than 540/6 and give the 254.85 kOhm of one 540 um bar at tt.
XROP1 sp op1 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XROP2 op1 op2 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XROP3 op2 op3 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XROP4 op3 op4 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XROP5 op4 op5 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XROP6 op5 vcm avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XRON1 vcm on1 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XRON2 on1 on2 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XRON3 on2 on3 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XRON4 on3 on4 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XRON5 on4 on5 avss sky130_fd_pr__res_high_po w=0.69 l=89.07
XRON6 on5 sn avss sky130_fd_pr__res_high_po w=0.69 l=89.07

* threshold replicas, 0.43 uA each
* Their sources sit where the clamp sources are at onset, so the body effect matches too.
XMRN gn gn sn avss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP gp gp sp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp devices, three replicas each: 1 uA near 0.25 V, 5 uA near 0.33 V
* small enough to keep zn below 15 fF
XMCN vcm gn zn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XMCP vcm gp zn avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74

* gate decoupling, about 0.2 pF each
* It holds the clamp gates still against the zn swing that Cgs couples in.
XMDN avss gn avss avss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDP avdd gp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends ts_clamp
