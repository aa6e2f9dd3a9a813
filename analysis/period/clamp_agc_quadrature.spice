* ts_clamp for the period accounting (analysis only): an ideal linear conductance held by a damped amplitude loop
* The loop senses the envelope as the square of zn - vcm, high-passed twice, plus the square of agc_omega
* times the integral of it high-passed once, with every high-pass and the integral's leak at 3 us. The
* two are then exactly in quadrature and of equal size when agc_omega is the oscillation's, so the
* envelope has no ripple at twice the frequency and an offset at zn does not reach it. The 0.3 us filter
* takes down what ripple a wrong agc_omega leaves. The proportional path damps the envelope, which hunted
* with an 8 us cycle on an integrator alone once the node capacitances were gone.
* The error is bounded at agc_amplitude^2 above as it is below, so that zn's start-up step cannot pump
* the conductance far up. The conductance is held at zero or above while the oscillation grows, or a
* negative conductance would latch zn against a rail. Cclamp is the clamp's small-signal capacitance at
* zn (13.6 fF at tt, 27 C).
.subckt ts_clamp avdd avss zn vcm bias

* The clamp's diode sets the gate line that the servo's tail mirrors, so it stays
XMPB bias bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

Bswing swing avss v = v(zn, vcm)
Rmean swing mean 3k
Cmean mean avss 1n
Bonce once avss v = v(swing) - v(mean)
Rmean_twice once mean_twice 3k
Cmean_twice mean_twice avss 1n
Bintegral avss quadrature i = 1e-9 * agc_omega * v(once)
Cintegral quadrature avss 1n
Rleak quadrature avss 3k
Bsense sense avss v = min((v(once) - v(mean_twice)) ** 2 + v(quadrature) ** 2 - agc_amplitude ** 2, agc_amplitude ** 2)
Rfilter sense error 1k
Cfilter error avss 0.3n
Bloop avss gain_node i = (v(gain_node) > 0 || v(error) > 0) ? 10 * v(error) : 0
Cloop gain_node avss 1e-6
Rkeep gain_node avss 1e12
Bclamp zn vcm i = max(v(gain_node) + 25 * v(error), 0) * 1e-6 * v(zn, vcm)
Cclamp zn vcm {agc_clamp_cap}
.ends ts_clamp
