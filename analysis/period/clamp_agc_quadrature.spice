* ts_clamp for the period accounting (analysis only): an ideal linear conductance held by a damped amplitude loop
* The loop senses the envelope as (zn - vcm)^2 plus the square of agc_omega times the integral of
* zn - vcm, which has no ripple at twice the frequency when agc_omega is the oscillation's. The integral
* leaks with 3 us and takes zn - vcm less its 3 us mean, so that an offset at zn does not reach it.
* The 0.3 us filter takes down what ripple a wrong agc_omega leaves. The proportional path damps the
* envelope, which hunted with an 8 us cycle on an integrator alone once the node capacitances were gone.
* The conductance is held at zero or above while the oscillation grows, or a negative conductance
* would latch zn against a rail. Cclamp is the clamp's small-signal capacitance at zn (13.6 fF at tt, 27 C).
.subckt ts_clamp avdd avss zn vcm bias
Bswing swing avss v = v(zn, vcm)
Rmean swing mean 3k
Cmean mean avss 1n
Bintegral avss quadrature i = 1e-9 * agc_omega * (v(swing) - v(mean))
Cintegral quadrature avss 1n
Rleak quadrature avss 3k
Bsense sense avss v = v(zn, vcm) * v(zn, vcm) + v(quadrature) * v(quadrature) - agc_amplitude * agc_amplitude
Rfilter sense error 1k
Cfilter error avss 0.3n
Bloop avss gain_node i = (v(gain_node) > 0 || v(error) > 0) ? 10 * v(error) : 0
Cloop gain_node avss 1e-6
Rkeep gain_node avss 1e12
Bclamp zn vcm i = max(v(gain_node) + 25 * v(error), 0) * 1e-6 * v(zn, vcm)
Cclamp zn vcm {agc_clamp_cap}
.ends ts_clamp
