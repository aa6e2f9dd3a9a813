comp_cin: ts_comp input capacitance at inp on either side of the trip point
.param vcm={vdd/2}

Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Vinn inn 0 {vcm}

Ib1 bias1 0 5u
Vin1 inp1 0 DC {vcm-0.05} AC 1
X1 avdd 0 en inp1 inn bias1 comp1 ts_comp
Ib2 bias2 0 5u
Vin2 inp2 0 DC {vcm+0.05} AC 1
X2 avdd 0 en inp2 inn bias2 comp2 ts_comp
Ib3 bias3 0 5u
Vin3 inp3 0 DC {vcm+0.3} AC 1
X3 avdd 0 en inp3 inn bias3 comp3 ts_comp

.options num_threads=1
.control
save i(Vin1) i(Vin2) i(Vin3)
ac lin 1 1MEG 1MEG
let cin_below_ff = abs(imag(i(Vin1)))/(2*pi*1e6)*1e15
let cin_above_ff = abs(imag(i(Vin2)))/(2*pi*1e6)*1e15
let cin_high_ff = abs(imag(i(Vin3)))/(2*pi*1e6)*1e15
print cin_below_ff cin_above_ff cin_high_ff
.endc
.end
