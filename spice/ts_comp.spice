* ts_comp: continuous-time comparator, latch-load hysteresis, rail-to-rail output
.subckt ts_comp avdd avss en inp inn bias comp

* enable
* minimum inverter, static input
XMEP enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small switches, they carry no current when on
XMOFFB bias en avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFN ntail enb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* must beat the off output stage leakage only
XMOFFO stage enb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias
* 5 uA diode, lvt for headroom at 1.62 V, L=1 for matching
XMPB bias bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half of the diode, 2.5 uA into the nfet diode
XMPM ntail bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit nfet, long for output resistance
XMND ntail ntail avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units, 5 uA tail
XMNT tail ntail avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit, 2.5 uA output sink
XMNS stage ntail avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt so the tail keeps 0.25 V at vcm = 0.81 V, ss, -40 C
* L=1 halves gds against L=0.5, and the gate stays near 12 fF
XM1 nega inp tail avss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 negb inn tail avss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch load
* The cross pair is 1.42 times the diodes. Its positive loop is the only feedback in
* the cell, so there is nothing to compensate. Hysteresis follows the excess loop
* gain, which the pfet gds eats at ff, 125 C: 7 mV there, 21 mV at ss, 125 C.
* diodes small for speed, same bin as the cross pair
XM3 nega nega avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM4 negb negb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* cross pair, sets the hysteresis
XM5 nega negb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=1 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XM6 negb nega avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=1 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* output stage
* twice the diode, so it beats the 2.5 uA sink right after the latch flips
XM7 stage nega avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* dummy, loads negb like XM7 loads nega
XM8 avdd negb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* output buffer
* minimum inverter on the slow stage node
XMI1P mid stage avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N mid stage avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice minimum, drives a logic input and its wire
XMI2P comp mid avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N comp mid avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
