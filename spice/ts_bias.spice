* ts_bias: reference mirror, trimmed conveyor bias and fixed block biases
.subckt ts_bias avdd avss en ibias trim0 trim1 trim2 trim3 trim4 ib_ccii ib_vcm ib_comp ib_clamp

* enable and trim inverters
* minimum size, static inputs
XMENP enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT0P trimb0 trim0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N trimb0 trim0 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1P trimb1 trim1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1N trimb1 trim1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2P trimb2 trim2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N trimb2 trim2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3P trimb3 trim3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3N trimb3 trim3 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4P trimb4 trim4 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4N trimb4 trim4 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* Every mirror device is made of the same finger (0.5/16), two fingers to a unit of 10/64 uA.
* Devices with equal fingers land in one model bin, and a single finger (nf=1) models about
* 8 % stronger than one of many, so even the trim LSB has two. Long and narrow keeps the
* fingers in moderate inversion: in weak inversion DIBL alone moved the outputs by 8 %/V
* over the 0.3 V to avdd - 0.5 V range.
* 64 units for the 10 uA reference
XMREF ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=128 ad=18.56 as=18.56 pd=202.24 ps=202.24

* gate line
* switches carry no current, minimum size
XMGON gate en ibias avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGOFF gate enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim gate switches
* Gate switching keeps a series switch out of the output path at 0.3 V.
XMS0ON gtrim0 trim0 gate avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0OFF gtrim0 trimb0 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1ON gtrim1 trim1 gate avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1OFF gtrim1 trimb1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2ON gtrim2 trim2 gate avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2OFF gtrim2 trimb2 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3ON gtrim3 trim3 gate avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3OFF gtrim3 trimb3 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4ON gtrim4 trim4 gate avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4OFF gtrim4 trimb4 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* conveyor bias
* 48 fixed units, 7.5 uA
XMCC ib_ccii gate avss avss sky130_fd_pr__nfet_01v8 w=48 l=16 nf=96 ad=13.92 as=13.92 pd=151.68 ps=151.68
* trim bit 0, 1 unit
XMCT0 ib_ccii gtrim0 avss avss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
* trim bit 1, 2 units
XMCT1 ib_ccii gtrim1 avss avss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
* trim bit 2, 4 units
XMCT2 ib_ccii gtrim2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
* trim bit 3, 8 units
XMCT3 ib_ccii gtrim3 avss avss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
* trim bit 4, 16 units
XMCT4 ib_ccii gtrim4 avss avss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56

* fixed outputs
* 32 units, 5 uA
XMVCM ib_vcm gate avss avss sky130_fd_pr__nfet_01v8 w=32 l=16 nf=64 ad=9.28 as=9.28 pd=101.12 ps=101.12
* 32 units, 5 uA
XMCOMP ib_comp gate avss avss sky130_fd_pr__nfet_01v8 w=32 l=16 nf=64 ad=9.28 as=9.28 pd=101.12 ps=101.12
* 2 uA is 12.8 units, taken as 13 units of fingers 1.5 % narrower
XMCLAMP ib_clamp gate avss avss sky130_fd_pr__nfet_01v8 w=12.7998 l=16 nf=26 ad=3.7119 as=3.7119 pd=40.6796 ps=40.6796
.ends
