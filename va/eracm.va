// Current-based MOS model with the short-channel terms of the eracm fit.
`include "disciplines.vams"

module eracm(d, g, s, b);
  inout d, g, s, b;
  electrical d, g, s, b;

  // CARD PARAMETERS
  parameter integer type = 1 from [-1:1] exclude 0;
  parameter real is = 0 from [0:inf);               // A per fin, or per wref of width, at lref
  parameter real n = 1 from (0:inf);
  parameter real ideality = 1 from (0:inf);         // m, which scales phi_t in the normalised voltages and charges
  parameter real vt0 = 0;                           // V
  parameter real cox = 0 from [0:inf);              // F per fin, or per wref of width, at lref
  parameter real sigma = 0;                         // V/V
  parameter real vdibl = 0 from [0:inf);            // V; sigma acts on vdibl asinh(V/vdibl), on V itself at 0
  parameter real zeta = 0 from [0:inf);
  parameter real theta = 0 from [0:inf);
  parameter real gain = 0 from [0:inf);             // mobility rise with the channel charge
  parameter real lambda = 0 from [0:inf);           // 1/V
  parameter real msat = 4 from [1:inf);
  parameter real cgso = 0;                          // F per fin, or per wref of width
  parameter real cgdo = 0;                          // F per fin, or per wref of width
  parameter real cj = 0 from [0:inf);               // F/m^2, area junction at zero bias
  parameter real mj = 0.5 from (0:1);
  parameter real pb = 1 from (0:inf);               // V
  parameter real cjsw = 0 from [0:inf);             // F/m, perimeter junction at zero bias
  parameter real mjsw = 0.33 from (0:1);
  parameter real pbsw = 1 from (0:inf);             // V
  parameter real lref = 20e-9 from (0:inf);         // m
  parameter real wref = 0 from [0:inf);             // m, 0 for a per-fin card

  // INSTANCE PARAMETERS
  // The simulator applies the multiplier m ($mfactor) itself, so it is not declared here, and its range is checked
  // in the analog block.
  (* type="instance" *) parameter real l = 20e-9 from (0:inf);
  (* type="instance" *) parameter real nfin = 1 from (0:inf);
  (* type="instance" *) parameter real w = 0 from [0:inf);     // m, total of all fingers
  // ng is accepted for the kit's instance lines and enters no equation, since w is the total width.
  (* type="instance" *) parameter real ng = 1 from [1:inf);
  (* type="instance" *) parameter real as = 0 from [0:inf);    // m^2, all fingers
  (* type="instance" *) parameter real ad = 0 from [0:inf);    // m^2
  (* type="instance" *) parameter real ps = 0 from [0:inf);    // m
  (* type="instance" *) parameter real pd = 0 from [0:inf);    // m

  // OPERATING POINT
  (* desc="drain current", units="A" *) real ids;
  (* desc="gate charge", units="C" *) real qg;
  (* desc="drain charge", units="C" *) real qd;
  (* desc="source charge", units="C" *) real qs;
  (* desc="bulk charge", units="C" *) real qb;
  (* desc="inversion charge, type-normalised sign", units="C" *) real qi;
  (* desc="forward level", units="" *) real ifwd;
  (* desc="reverse level", units="" *) real irev;
  (* desc="saturation voltage, 0 without velocity limit", units="V" *) real vdsat;
  (* desc="thermal voltage", units="V" *) real phit;
  (* desc="drain junction charge", units="C" *) real qjd;
  (* desc="source junction charge", units="C" *) real qjs;
  (* desc="drain junction capacitance", units="F" *) real cjd;
  (* desc="source junction capacitance", units="F" *) real cjs;

  // INVERSION
  // q with q + ln q = x + 1. Each step stays inside (q/10, 10q), and a step that is not a number falls to the lower edge.
  analog function real charge_of_voltage;
    input x;
    real x;
    real z, q, f, next, lower, upper;
    integer step;
    begin
      z = x + 1;
      if (z > 1)
        q = z - ln(z);
      else
        q = exp(max(z, -600));
      for (step = 0; step < 6; step = step + 1) begin
        f = q + ln(q) - z;
        next = q - 2 * f * q * (q + 1) / (2 * (q + 1) * (q + 1) + f);
        lower = q / 10;
        upper = q * 10;
        if (!(next > lower))
          next = lower;
        if (!(next < upper))
          next = upper;
        q = next;
      end
      charge_of_voltage = q;
    end
  endfunction

  // CHARGE PARTITION
  // Q_S of Table I over -C_ox n phi_t, as a polynomial in the near and far charges.
  analog function real partition;
    input near, far, total;
    real near, far, total;
    begin
      partition = (40 * near + 20 * far + 45 * near * near + 50 * near * far + 25 * far * far + 12 * near * near * near
                   + 24 * near * near * far + 16 * near * far * far + 8 * far * far * far)
                  / (30 * total * total);
    end
  endfunction

  // JUNCTION DEPLETION
  // Charge from 0 V to the forward bias u of C = c0 (1 - u/pb)^-mj, and above u = pb/2 of the straight line that
  // meets C and its slope there.
  analog function real depletion;
    input zero_bias, grading, built_in, forward;
    real zero_bias, grading, built_in, forward;
    real knee;
    begin
      knee = 0.5 * built_in;
      if (forward < knee)
        depletion = zero_bias * built_in / (1 - grading) * (1 - pow(1 - forward / built_in, 1 - grading));
      else
        depletion = zero_bias * (built_in / (1 - grading) * (1 - pow(0.5, 1 - grading))
                                 + ((1 - 0.5 * (1 + grading)) * (forward - knee)
                                    + grading / (2 * built_in) * (forward * forward - knee * knee))
                                   / pow(0.5, 1 + grading));
    end
  endfunction

  real junction_drain, junction_source;
  real vgn, vdn, vsn, size, current_scale, coxt, barrier_drain, barrier_source;
  real vp, xs, xd, qsrc, qdrn, sign, q_high, x_high, vds;
  real radical, total, ratio, vdseff, q_low, u, level, id;
  real a, bb, sum, scale, qs_channel, qd_channel, qb_channel, qg_channel, overlap_source, overlap_drain;

  analog begin
    // The ideality m scales phi_t wherever a voltage is normalised and in the charges.
    phit = $vt * ideality;
    vgn = type * V(g, b);
    vdn = type * V(d, b);
    vsn = type * V(s, b);

    // SIZE
    // A per-width card without w, or a multiplier of zero or less, would give a device with no current or a
    // reversed one, so the run is stopped. ngspice itself takes m = 0. The conditions depend on parameters only, so
    // OpenVAF checks them when ngspice sets up the instance, and ngspice prefixes the message with its name.
    if ($mfactor <= 0)
      $fatal(1, "eracm: the multiplier m = %g is not positive", $mfactor);
    if (wref > 0 && w <= 0)
      $fatal(1, "eracm: the card has wref > 0 and needs the instance width w");
    if (wref > 0)
      size = w / wref;
    else
      size = nfin;
    current_scale = is * size * lref / l;
    coxt = cox * size * l / lref;

    // LEVELS
    // With vdibl > 0 the DIBL term takes vdibl asinh(V/vdibl) of the drain and source voltages.
    if (vdibl > 0) begin
      barrier_drain = vdibl * asinh(vdn / vdibl);
      barrier_source = vdibl * asinh(vsn / vdibl);
    end else begin
      barrier_drain = vdn;
      barrier_source = vsn;
    end
    vp = (vgn - vt0 + sigma * (barrier_drain + barrier_source)) / n;
    xs = (vp - vsn) / phit;
    xd = (vp - vdn) / phit;
    qsrc = charge_of_voltage(xs);
    qdrn = charge_of_voltage(xd);
    ifwd = qsrc * (qsrc + 2);
    irev = qdrn * (qdrn + 2);

    // ORIENTATION
    if (vsn <= vdn) begin
      sign = 1;
      q_high = qsrc;
      x_high = xs;
      vds = vdn - vsn;
    end else begin
      sign = -1;
      q_high = qdrn;
      x_high = xd;
      vds = vsn - vdn;
    end

    // VELOCITY SATURATION
    vdseff = vds;
    vdsat = 0;
    if (zeta > 0) begin
      radical = sqrt((1 + zeta) * (1 + zeta) + 2 * zeta * q_high);
      total = (1 + zeta) + radical;
      vdsat = phit * (2 * q_high / total + ln((radical + 1 - zeta) * total / (2 * zeta * (2 + q_high))));
      ratio = vds / vdsat;
      if (ratio > 1)
        vdseff = vdsat / pow(1 + pow(1 / ratio, msat), 1 / msat);
      else if (ratio > 0)
        vdseff = vds / pow(1 + pow(ratio, msat), 1 / msat);
    end
    q_low = charge_of_voltage(x_high - vdseff / phit);

    // CURRENT
    u = q_high - q_low;
    level = u * (u + 2 * q_low + 2);
    id = sign * current_scale * level * (1 + lambda * (vds - vdseff)) * (1 + gain * (q_high + q_low) / 2)
         / ((1 + zeta * u) * (1 + theta * (q_high + q_low) / 2));

    // CHARGES
    if (vsn <= vdn) begin
      a = q_high;
      bb = q_low;
    end else begin
      a = q_low;
      bb = q_high;
    end
    sum = 2 + a + bb;
    scale = -coxt * n * phit;
    qi = scale * (3 * (a + bb) + 2 * (a * a + a * bb + bb * bb)) / (3 * sum);
    qs_channel = scale * partition(a, bb, sum);
    qd_channel = scale * partition(bb, a, sum);
    qb_channel = -((n - 1) / n) * qi;
    qg_channel = -(qi + qb_channel);

    // OVERLAP
    overlap_source = cgso * size * (vgn - vsn);
    overlap_drain = cgdo * size * (vgn - vdn);

    // JUNCTIONS
    // The terminal holds -Q of its junction at the forward bias -V. The areas and perimeters are totals, and the
    // simulator applies m. The capacitances are the derivatives of the charges that the device stamps.
    junction_drain = -(ad * depletion(cj, mj, pb, -vdn) + pd * depletion(cjsw, mjsw, pbsw, -vdn));
    junction_source = -(as * depletion(cj, mj, pb, -vsn) + ps * depletion(cjsw, mjsw, pbsw, -vsn));
    cjd = type * ddx(junction_drain, V(d));
    cjs = type * ddx(junction_source, V(s));
    qjd = type * junction_drain;
    qjs = type * junction_source;

    ids = type * id;
    qg = type * (qg_channel + overlap_source + overlap_drain);
    qs = type * (qs_channel - overlap_source + junction_source);
    qd = type * (qd_channel - overlap_drain + junction_drain);
    qb = type * (qb_channel - junction_drain - junction_source);

    I(d, s) <+ ids;
    I(g, b) <+ ddt(qg);
    I(d, b) <+ ddt(qd);
    I(s, b) <+ ddt(qs);
  end
endmodule
