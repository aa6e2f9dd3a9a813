* ts_ccii for the period accounting (analysis only): ideal unity follower y to x, z current equal to the x current
* x follows y shifted by ideal_xref - ideal_vcm, so Rx sees no DC. Cy and Cz are the real
* conveyor's capacitances at 1 MHz (16.9 fF and 18.3 fF at tt, 27 C), scaled by ideal_pin_caps.
.subckt ts_ccii avdd avss en y x z bias
Efollow follow avss y avss 1
Vshift follow shifted {ideal_vcm - ideal_xref}
Vsense shifted x 0
Fcopy avss z Vsense 1
Cy y avss {16.9f * ideal_pin_caps}
Cz z avss {18.3f * ideal_pin_caps}
.ends ts_ccii
