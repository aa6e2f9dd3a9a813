// Wien bridge oscillator of the thermosensor: settled periods of the H and G networks and their ratio.
// Each period is the harmonic balance of the linear loop (both networks, conveyor, node loads) against the
// clamp's current, with zn's mean held at vcm by the servo. The bench fits every parameter from block runs.

`include "disciplines.vams"
`include "constants.vams"

`define HARMONICS_POINTS 64

module ts_oscillator(period_h, period_g, rho, amplitude_h, amplitude_g, linear_h, linear_g);
  output period_h, period_g, rho, amplitude_h, amplitude_g, linear_h, linear_g;
  electrical period_h, period_g, rho, amplitude_h, amplitude_g, linear_h, linear_g;

  // kit resistor coefficients (res_high_po body, res_generic_po)
  parameter real tc1_h = 0.514e-3;
  parameter real tc2_h = 1.22e-6;
  parameter real tnom_h = 30.0;
  parameter real tc1_g = 0.8916e-3;
  parameter real tc2_g = 0.8443e-6;
  parameter real tnom_g = 27.0;

  // arms: res_high_po body (at tnom_h) and heads, res_generic_po body (at tnom_g), substrate capacitance
  parameter real high_zh = 0.0 from [0:inf);
  parameter real head_zh = 0.0 from [0:inf);
  parameter real generic_zh = 0.0 from [0:inf);
  parameter real csub_zh = 0.0 from [0:inf);
  parameter real high_zg = 0.0 from [0:inf);
  parameter real head_zg = 0.0 from [0:inf);
  parameter real generic_zg = 0.0 from [0:inf);
  parameter real csub_zg = 0.0 from [0:inf);
  parameter real high_ph = 0.0 from [0:inf);
  parameter real head_ph = 0.0 from [0:inf);
  parameter real generic_ph = 0.0 from [0:inf);
  parameter real csub_ph = 0.0 from [0:inf);
  parameter real high_pg = 0.0 from [0:inf);
  parameter real head_pg = 0.0 from [0:inf);
  parameter real generic_pg = 0.0 from [0:inf);
  parameter real csub_pg = 0.0 from [0:inf);
  parameter real high_xh = 0.0 from [0:inf);
  parameter real head_xh = 0.0 from [0:inf);
  parameter real generic_xh = 0.0 from [0:inf);
  parameter real csub_xh = 0.0 from [0:inf);
  parameter real high_xg = 0.0 from [0:inf);
  parameter real head_xg = 0.0 from [0:inf);
  parameter real generic_xg = 0.0 from [0:inf);
  parameter real csub_xg = 0.0 from [0:inf);
  parameter integer pieces_zh = 5;
  parameter integer pieces_ph = 4;
  parameter integer pieces_xh = 1;
  parameter integer pieces_zg = 20;
  parameter integer pieces_pg = 16;
  parameter integer pieces_xg = 4;

  // far-end capacitance of each arm while its network is off (switch junctions)
  parameter real end_z_h = 0.0;
  parameter real end_p_h = 0.0;
  parameter real end_x_h = 0.0;
  parameter real end_z_g = 0.0;
  parameter real end_p_g = 0.0;
  parameter real end_x_g = 0.0;

  // extracted wiring of the chain nets: each inner node with its arm on and off, and the far end
  parameter real chain_zh = 0.0;
  parameter real chain_ph = 0.0;
  parameter real chain_xh = 0.0;
  parameter real chain_zg = 0.0;
  parameter real chain_pg = 0.0;
  parameter real chain_xg = 0.0;
  parameter real chain_off_zh = 0.0;
  parameter real chain_off_ph = 0.0;
  parameter real chain_off_xh = 0.0;
  parameter real chain_off_zg = 0.0;
  parameter real chain_off_pg = 0.0;
  parameter real chain_off_xg = 0.0;
  parameter real chain_end_zh = 0.0;
  parameter real chain_end_ph = 0.0;
  parameter real chain_end_xh = 0.0;
  parameter real chain_end_zg = 0.0;
  parameter real chain_end_pg = 0.0;
  parameter real chain_end_xg = 0.0;

  // MIM pair
  parameter real cs = 2.4e-12 from (0:inf);
  parameter real cp = 2.4e-12 from (0:inf);

  // temperatures of the three block runs
  parameter real t1 = -40.0;
  parameter real t2 = 42.5;
  parameter real t3 = 125.0;

  // conveyor: i_z = alpha exp(-j w lag) i_x, x terminal rx + j w lx, z output gz + j w cz, y input cy;
  // i_x takes the x pin's own gx + j w cx as well as the load
  parameter real alpha1 = 1.0;
  parameter real alpha2 = 1.0;
  parameter real alpha3 = 1.0;
  parameter real lag1 = 0.0;
  parameter real lag2 = 0.0;
  parameter real lag3 = 0.0;
  parameter real rx1 = 0.0;
  parameter real rx2 = 0.0;
  parameter real rx3 = 0.0;
  parameter real lx1 = 0.0;
  parameter real lx2 = 0.0;
  parameter real lx3 = 0.0;
  parameter real gz1 = 0.0;
  parameter real gz2 = 0.0;
  parameter real gz3 = 0.0;
  parameter real cz1 = 0.0;
  parameter real cz2 = 0.0;
  parameter real cz3 = 0.0;
  parameter real gx1 = 0.0;
  parameter real gx2 = 0.0;
  parameter real gx3 = 0.0;
  parameter real cx1 = 0.0;
  parameter real cx2 = 0.0;
  parameter real cx3 = 0.0;
  parameter real cy1 = 0.0;
  parameter real cy2 = 0.0;
  parameter real cy3 = 0.0;

  // linear load at zn: servo, comparator and the clamp's capacitance
  parameter real gzn1 = 0.0;
  parameter real gzn2 = 0.0;
  parameter real gzn3 = 0.0;
  parameter real czn1 = 0.0;
  parameter real czn2 = 0.0;
  parameter real czn3 = 0.0;

  // extracted wiring at zn, y and x to ground, and from zn to y beside Cs
  parameter real wire_zn = 0.0;
  parameter real wire_y = 0.0;
  parameter real wire_x = 0.0;
  parameter real wire_cs = 0.0;

  // clamp current i(v) = ip F((v - vp)/sp) - in F((-v - vn)/sn) + g v, F(u) = ln(1 + e^u)^2
  parameter real ip1 = 0.0;
  parameter real ip2 = 0.0;
  parameter real ip3 = 0.0;
  parameter real vp1 = 0.3;
  parameter real vp2 = 0.3;
  parameter real vp3 = 0.3;
  parameter real sp1 = 0.05;
  parameter real sp2 = 0.05;
  parameter real sp3 = 0.05;
  parameter real in1 = 0.0;
  parameter real in2 = 0.0;
  parameter real in3 = 0.0;
  parameter real vn1 = 0.3;
  parameter real vn2 = 0.3;
  parameter real vn3 = 0.3;
  parameter real sn1 = 0.05;
  parameter real sn2 = 0.05;
  parameter real sn3 = 0.05;
  parameter real gc1 = 0.0;
  parameter real gc2 = 0.0;
  parameter real gc3 = 0.0;

  // harmonic balance
  parameter integer iterations = 40;
  parameter real amplitude_max = 0.8;

  // quadratic through the three block runs
  analog function real across;
    input t, ta, tb, tc, ya, yb, yc;
    real t, ta, tb, tc, ya, yb, yc;
    across = ya * (t - tb) * (t - tc) / ((ta - tb) * (ta - tc))
           + yb * (t - ta) * (t - tc) / ((tb - ta) * (tb - tc))
           + yc * (t - ta) * (t - tb) / ((tc - ta) * (tc - tb));
  endfunction

  analog function real softplus2;
    input u;
    real u, s;
    begin
      if (u > 40.0) s = u;
      else s = ln(1.0 + exp(u));
      softplus2 = s * s;
    end
  endfunction

  analog function real clamp_current;
    input v, ip, vp, sp, in, vn, sn, g;
    real v, ip, vp, sp, in, vn, sn, g;
    clamp_current = ip * softplus2((v - vp) / sp) - in * softplus2((-v - vn) / sn) + g * v;
  endfunction

  // admittance of a chain of pieces, each r with c/2 at both ends and cwire at every inner node; far
  // end to AC ground, or open with the off switch's capacitance and wiring cend
  analog function real chain;
    input w, r, c, count, open, cend, cwire;
    output im;
    real w, r, c, cend, cwire, im;
    integer count, open, k;
    real yr, yi, dr, di, m, nr, ni;
    begin
      yr = 0.0;
      yi = 0.0;
      if (open) yi = w * cend;
      for (k = 0; k < count; k = k + 1) begin
        if (k == 0 && !open) begin
          yr = 1.0 / r;
          yi = 0.0;
        end else begin
          if (k > 0) yi = yi + w * cwire;
          yi = yi + w * c / 2.0;
          dr = 1.0 + r * yr;
          di = r * yi;
          m = dr * dr + di * di;
          nr = (yr * dr + yi * di) / m;
          ni = (yi * dr - yr * di) / m;
          yr = nr;
          yi = ni;
        end
        yi = yi + w * c / 2.0;
      end
      im = yi;
      chain = yr;
    end
  endfunction

  // admittance at zn of the linear loop, conveyor current counted against it; real part returned
  analog function real loop_admittance;
    input w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off, cp_off, cx_off,
          ez, ep, ex, cs, cp, alpha, lag, rx, lx, gz, cz, cy, gzn, czn, gwx, cwx,
          nz_on, np_on, nx_on, nz_off, np_off, nx_off, wz_on, wp_on, wx_on, wz_off, wp_off, wx_off;
    output im;
    real w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off, cp_off, cx_off;
    real ez, ep, ex, cs, cp, alpha, lag, rx, lx, gz, cz, cy, gzn, czn, gwx, cwx, im;
    real wz_on, wp_on, wx_on, wz_off, wp_off, wx_off;
    integer nz_on, np_on, nx_on, nz_off, np_off, nx_off;
    real ar, ai, br, bi, znr, zni, yyr, yyi, yxr, yxi;
    real dr, di, m, hr, hi, csr, csi, dxr, dxi, qr, qi, alr, ali, tr, ti, convr, convi;
    begin
      // zn: Rz arms, conveyor output, servo, comparator and clamp capacitance
      ar = chain(w, rz_on / nz_on, cz_on / nz_on, nz_on, 0, 0.0, wz_on, ai);
      br = chain(w, rz_off / nz_off, cz_off / nz_off, nz_off, 1, ez, wz_off, bi);
      znr = ar + br + gz + gzn;
      zni = ai + bi + w * (cz + czn);

      // y: Rp arms, Cp and the conveyor's input
      ar = chain(w, rp_on / np_on, cp_on / np_on, np_on, 0, 0.0, wp_on, ai);
      br = chain(w, rp_off / np_off, cp_off / np_off, np_off, 1, ep, wp_off, bi);
      yyr = ar + br;
      yyi = ai + bi + w * (cp + cy);

      // x: Rx arms, wiring and the conveyor's own x pin
      ar = chain(w, rx_on / nx_on, cx_on / nx_on, nx_on, 0, 0.0, wx_on, ai);
      br = chain(w, rx_off / nx_off, cx_off / nx_off, nx_off, 1, ex, wx_off, bi);
      yxr = ar + br + gwx;
      yxi = ai + bi + w * cwx;

      // Cs into y: divider y/zn and the admittance it adds at zn
      dr = yyr;
      di = yyi + w * cs;
      m = dr * dr + di * di;
      hr = (w * cs * di) / m;
      hi = (w * cs * dr) / m;
      csr = hr * yyr - hi * yyi;
      csi = hr * yyi + hi * yyr;

      // x current per volt at y, through rx + j w lx
      dxr = 1.0 + rx * yxr - w * lx * yxi;
      dxi = rx * yxi + w * lx * yxr;
      m = dxr * dxr + dxi * dxi;
      qr = (yxr * dxr + yxi * dxi) / m;
      qi = (yxi * dxr - yxr * dxi) / m;

      // z current per volt at zn
      alr = alpha * cos(w * lag);
      ali = -alpha * sin(w * lag);
      tr = alr * hr - ali * hi;
      ti = alr * hi + ali * hr;
      convr = tr * qr - ti * qi;
      convi = tr * qi + ti * qr;

      im = zni + csi - convi;
      loop_admittance = znr + csr - convr;
    end
  endfunction

  // harmonics 1 to 5 of the clamp current for zn - vcm = a cos + harmonics 2 to 5, mean held at zero
  analog function real clamp_harmonics;
    input a, v2r, v2i, v3r, v3i, v4r, v4i, v5r, v5i, ip, vp, sp, in, vn, sn, g;
    output i1i, i2r, i2i, i3r, i3i, i4r, i4i, i5r, i5i, mean_g;
    real a, v2r, v2i, v3r, v3i, v4r, v4i, v5r, v5i, ip, vp, sp, in, vn, sn, g;
    real i1i, i2r, i2i, i3r, i3i, i4r, i4i, i5r, i5i, mean_g;
    real i1r, theta, v, i, scale;
    integer k;
    begin
      i1r = 0.0; i1i = 0.0; i2r = 0.0; i2i = 0.0; i3r = 0.0; i3i = 0.0;
      i4r = 0.0; i4i = 0.0; i5r = 0.0; i5i = 0.0; mean_g = 0.0;
      for (k = 0; k < `HARMONICS_POINTS; k = k + 1) begin
        theta = 2.0 * `M_PI * k / `HARMONICS_POINTS;
        v = a * cos(theta) + v2r * cos(2 * theta) - v2i * sin(2 * theta) + v3r * cos(3 * theta)
            - v3i * sin(3 * theta) + v4r * cos(4 * theta) - v4i * sin(4 * theta) + v5r * cos(5 * theta)
            - v5i * sin(5 * theta);
        i = clamp_current(v, ip, vp, sp, in, vn, sn, g);
        mean_g = mean_g + (clamp_current(v + 1e-4, ip, vp, sp, in, vn, sn, g)
                           - clamp_current(v - 1e-4, ip, vp, sp, in, vn, sn, g)) / 2e-4;
        i1r = i1r + i * cos(theta);
        i1i = i1i - i * sin(theta);
        i2r = i2r + i * cos(2 * theta);
        i2i = i2i - i * sin(2 * theta);
        i3r = i3r + i * cos(3 * theta);
        i3i = i3i - i * sin(3 * theta);
        i4r = i4r + i * cos(4 * theta);
        i4i = i4i - i * sin(4 * theta);
        i5r = i5r + i * cos(5 * theta);
        i5i = i5i - i * sin(5 * theta);
      end
      scale = 2.0 / `HARMONICS_POINTS;
      i1i = i1i * scale; i2r = i2r * scale; i2i = i2i * scale; i3r = i3r * scale; i3i = i3i * scale;
      i4r = i4r * scale; i4i = i4i * scale; i5r = i5r * scale; i5i = i5i * scale;
      mean_g = mean_g / `HARMONICS_POINTS;
      clamp_harmonics = i1r * scale;
    end
  endfunction

  real temp, dh, dg;
  real alpha, lag, rx, lx, gx, cx, gz, cz, cy, gzn, czn, ip, vp, sp, in, vn, sn, gc;
  real rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off, cp_off, cx_off, ez, ep, ex;
  real czn_n, cy_n, cx_n, qh, qg, rzh, rph, rxh, rzg, rpg, rxg;
  real wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, cs_n;
  real w, w_linear, gr, b, b_step, slope, step, target, rxp, rpp, rs;
  real g0, a, low, high, i1r, i1i, i2r, i2i, i3r, i3i, i4r, i4i, i5r, i5i;
  real v2r, v2i, v3r, v3i, v4r, v4i, v5r, v5i, yr, yi, m, vr, vi;
  real t_h, t_g, t_linear_h, t_linear_g, a_h, a_g;
  integer network, pass, k, nz_on, np_on, nx_on, nz_off, np_off, nx_off;

  analog begin
    temp = $temperature - `P_CELSIUS0;

    alpha = across(temp, t1, t2, t3, alpha1, alpha2, alpha3);
    lag = across(temp, t1, t2, t3, lag1, lag2, lag3);
    rx = across(temp, t1, t2, t3, rx1, rx2, rx3);
    lx = across(temp, t1, t2, t3, lx1, lx2, lx3);
    gx = across(temp, t1, t2, t3, gx1, gx2, gx3);
    cx = across(temp, t1, t2, t3, cx1, cx2, cx3);
    gz = across(temp, t1, t2, t3, gz1, gz2, gz3);
    cz = across(temp, t1, t2, t3, cz1, cz2, cz3);
    cy = across(temp, t1, t2, t3, cy1, cy2, cy3);
    gzn = across(temp, t1, t2, t3, gzn1, gzn2, gzn3);
    czn = across(temp, t1, t2, t3, czn1, czn2, czn3);
    ip = across(temp, t1, t2, t3, ip1, ip2, ip3);
    vp = across(temp, t1, t2, t3, vp1, vp2, vp3);
    sp = across(temp, t1, t2, t3, sp1, sp2, sp3);
    in = across(temp, t1, t2, t3, in1, in2, in3);
    vn = across(temp, t1, t2, t3, vn1, vn2, vn3);
    sn = across(temp, t1, t2, t3, sn1, sn2, sn3);
    gc = across(temp, t1, t2, t3, gc1, gc2, gc3);

    // arms from the kit's coefficients; res_high_po's head has none
    dh = temp - tnom_h;
    dg = temp - tnom_g;
    qh = 1.0 + tc1_h * dh + tc2_h * dh * dh;
    qg = 1.0 + tc1_g * dg + tc2_g * dg * dg;
    rzh = high_zh * qh + head_zh + generic_zh * qg;
    rph = high_ph * qh + head_ph + generic_ph * qg;
    rxh = high_xh * qh + head_xh + generic_xh * qg;
    rzg = high_zg * qh + head_zg + generic_zg * qg;
    rpg = high_pg * qh + head_pg + generic_pg * qg;
    rxg = high_xg * qh + head_xg + generic_xg * qg;

    cs_n = cs + wire_cs;
    t_h = 0.0; t_g = 0.0; t_linear_h = 0.0; t_linear_g = 0.0; a_h = 0.0; a_g = 0.0;
    for (network = 0; network < 2; network = network + 1) begin
      if (network == 0) begin
        rz_on = rzh; rp_on = rph; rx_on = rxh; cz_on = csub_zh; cp_on = csub_ph; cx_on = csub_xh;
        rz_off = rzg; rp_off = rpg; rx_off = rxg; cz_off = csub_zg; cp_off = csub_pg; cx_off = csub_xg;
        ez = end_z_g + chain_end_zg; ep = end_p_g + chain_end_pg; ex = end_x_g + chain_end_xg;
        nz_on = pieces_zh; np_on = pieces_ph; nx_on = pieces_xh; nz_off = pieces_zg; np_off = pieces_pg; nx_off = pieces_xg;
        wz_on = chain_zh; wp_on = chain_ph; wx_on = chain_xh; wz_off = chain_off_zg; wp_off = chain_off_pg; wx_off = chain_off_xg;
        czn_n = czn + wire_zn; cy_n = cy + wire_y; cx_n = cx + wire_x;
      end else begin
        rz_on = rzg; rp_on = rpg; rx_on = rxg; cz_on = csub_zg; cp_on = csub_pg; cx_on = csub_xg;
        rz_off = rzh; rp_off = rph; rx_off = rxh; cz_off = csub_zh; cp_off = csub_ph; cx_off = csub_xh;
        ez = end_z_h + chain_end_zh; ep = end_p_h + chain_end_ph; ex = end_x_h + chain_end_xh;
        nz_on = pieces_zg; np_on = pieces_pg; nx_on = pieces_xg; nz_off = pieces_zh; np_off = pieces_ph; nx_off = pieces_xh;
        wz_on = chain_zg; wp_on = chain_pg; wx_on = chain_xg; wz_off = chain_off_zh; wp_off = chain_off_ph; wx_off = chain_off_xh;
        czn_n = czn + wire_zn; cy_n = cy + wire_y; cx_n = cx + wire_x;
      end

      // linear loop: Newton on Im Y(w) = 0 from 1 / (C sqrt(Rs Rp))
      rxp = rx_on + rx;
      rpp = rp_on;
      rs = 2.0 * rxp * rpp / (alpha * rpp - rxp);
      if (rs <= 0.0) rs = rpp;
      w = 1.0 / sqrt(cs_n * cp * rs * rpp);
      for (pass = 0; pass < 30; pass = pass + 1) begin
        gr = loop_admittance(w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz, cz, cy_n,
                             gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, b);
        gr = loop_admittance(w * 1.00001, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz,
                             cz, cy_n, gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, b_step);
        slope = (b_step - b) / (w * 1e-5);
        step = b / slope;
        if (step > 0.3 * w) step = 0.3 * w;
        if (step < -0.3 * w) step = -0.3 * w;
        w = w - step;
      end
      w_linear = w;

      // harmonic balance against the clamp
      v2r = 0.0; v2i = 0.0; v3r = 0.0; v3i = 0.0; v4r = 0.0; v4i = 0.0; v5r = 0.0; v5i = 0.0;
      a = 0.0;
      for (pass = 0; pass < iterations; pass = pass + 1) begin
        gr = loop_admittance(w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz, cz, cy_n,
                             gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, b);

        // amplitude at which the clamp's in-phase current cancels the loop's negative conductance
        low = 1e-4;
        high = amplitude_max;
        for (k = 0; k < 50; k = k + 1) begin
          a = 0.5 * (low + high);
          i1r = clamp_harmonics(a, v2r, v2i, v3r, v3i, v4r, v4i, v5r, v5i, ip, vp, sp, in, vn, sn, gc,
                                i1i, i2r, i2i, i3r, i3i, i4r, i4i, i5r, i5i, g0);
          if (i1r / a + gr > 0.0) high = a;
          else low = a;
        end
        a = 0.5 * (low + high);
        i1r = clamp_harmonics(a, v2r, v2i, v3r, v3i, v4r, v4i, v5r, v5i, ip, vp, sp, in, vn, sn, gc,
                              i1i, i2r, i2i, i3r, i3i, i4r, i4i, i5r, i5i, g0);

        // frequency at which the loop's susceptance takes the clamp's quadrature current
        target = -i1i / a;
        gr = loop_admittance(w * 1.00001, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz,
                             cz, cy_n, gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, b_step);
        slope = (b_step - b) / (w * 1e-5);
        step = (b - target) / slope;
        if (step > 0.1 * w) step = 0.1 * w;
        if (step < -0.1 * w) step = -0.1 * w;
        w = w - step;

        // harmonics at zn from I_n + Y(n w) V_n = 0, with the clamp's mean conductance moved to the
        // left so that the update converges where the clamp is as stiff as the loop; relaxed by half
        yr = loop_admittance(2 * w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz, cz,
                             cy_n, gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, yi);
        yr = yr + g0;
        m = yr * yr + yi * yi;
        vr = -((i2r - g0 * v2r) * yr + (i2i - g0 * v2i) * yi) / m;
        vi = -((i2i - g0 * v2i) * yr - (i2r - g0 * v2r) * yi) / m;
        v2r = 0.5 * (v2r + vr);
        v2i = 0.5 * (v2i + vi);
        yr = loop_admittance(3 * w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz, cz,
                             cy_n, gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, yi);
        yr = yr + g0;
        m = yr * yr + yi * yi;
        vr = -((i3r - g0 * v3r) * yr + (i3i - g0 * v3i) * yi) / m;
        vi = -((i3i - g0 * v3i) * yr - (i3r - g0 * v3r) * yi) / m;
        v3r = 0.5 * (v3r + vr);
        v3i = 0.5 * (v3i + vi);
        yr = loop_admittance(4 * w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz, cz,
                             cy_n, gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, yi);
        yr = yr + g0;
        m = yr * yr + yi * yi;
        vr = -((i4r - g0 * v4r) * yr + (i4i - g0 * v4i) * yi) / m;
        vi = -((i4i - g0 * v4i) * yr - (i4r - g0 * v4r) * yi) / m;
        v4r = 0.5 * (v4r + vr);
        v4i = 0.5 * (v4i + vi);
        yr = loop_admittance(5 * w, rz_on, rp_on, rx_on, cz_on, cp_on, cx_on, rz_off, rp_off, rx_off, cz_off,
          cp_off, cx_off, ez, ep, ex, cs_n, cp, alpha, lag, rx, lx, gz, cz,
                             cy_n, gzn, czn_n, gx, cx_n, nz_on, np_on, nx_on, nz_off, np_off, nx_off,
                             wz_on, wp_on, wx_on, wz_off, wp_off, wx_off, yi);
        yr = yr + g0;
        m = yr * yr + yi * yi;
        vr = -((i5r - g0 * v5r) * yr + (i5i - g0 * v5i) * yi) / m;
        vi = -((i5i - g0 * v5i) * yr - (i5r - g0 * v5r) * yi) / m;
        v5r = 0.5 * (v5r + vr);
        v5i = 0.5 * (v5i + vi);
      end

      if (network == 0) begin
        t_h = 2.0 * `M_PI / w;
        t_linear_h = 2.0 * `M_PI / w_linear;
        a_h = a;
      end else begin
        t_g = 2.0 * `M_PI / w;
        t_linear_g = 2.0 * `M_PI / w_linear;
        a_g = a;
      end
    end

    // periods in ns, amplitudes in V
    V(period_h) <+ t_h * 1e9;
    V(period_g) <+ t_g * 1e9;
    V(rho) <+ t_h / t_g;
    V(amplitude_h) <+ a_h;
    V(amplitude_g) <+ a_g;
    V(linear_h) <+ t_linear_h * 1e9;
    V(linear_g) <+ t_linear_g * 1e9;
  end
endmodule
