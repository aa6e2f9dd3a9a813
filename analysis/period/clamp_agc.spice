* ts_clamp for the period accounting (analysis only): an ideal linear conductance held by a slow amplitude loop
* The loop integrates (zn - vcm)^2 against half the square of agc_amplitude. Its gain keeps the
* conductance ripple at twice the frequency near 0.5 %, so the clamp adds no harmonics of its own.
* The conductance is held at zero or above while the oscillation grows, or a negative conductance
* would latch zn against a rail. Cclamp is the clamp's small-signal capacitance at zn (13.6 fF at tt, 27 C).
.subckt ts_clamp avdd avss zn vcm bias
Bclamp zn vcm i = max(v(gain_node), 0) * 1e-6 * v(zn, vcm)
Bloop avss gain_node i = (v(gain_node) > 0 || v(zn, vcm) * v(zn, vcm) > agc_amplitude * agc_amplitude / 2) ? 20 * (v(zn, vcm) * v(zn, vcm) - agc_amplitude * agc_amplitude / 2) : 0
Cloop gain_node avss 1e-6
Rkeep gain_node avss 1e12
Cclamp zn vcm {agc_clamp_cap}
.ends ts_clamp
