#pragma once

#include "model/model.h"

namespace eracm::model::testing {

// TEST CARDS
// Values of the size that the kit's devices give, with every short-channel term switched on. The per-fin cards keep
// ideality 1, vdibl 0 and gain 0, as the ASAP7 cards do, and the per-width cards switch those three on.
inline Parameters n_card() {
  Parameters p;
  p.type = 1;
  p.is = 4e-7;
  p.n = 1.02;
  p.ideality = 1;
  p.vt0 = 0.25;
  p.cox = 5e-17;
  p.sigma = 0.03;
  p.vdibl = 0;
  p.zeta = 0.3;
  p.theta = 0.05;
  p.gain = 0;
  p.lambda = 0.1;
  p.msat = 4;
  p.cgso = 1e-17;
  p.cgdo = 1e-17;
  return p;
}

inline Parameters p_card() {
  Parameters p;
  p.type = -1;
  p.is = 3.2e-7;
  p.n = 1.03;
  p.ideality = 1;
  p.vt0 = 0.23;
  p.cox = 4.6e-17;
  p.sigma = 0.025;
  p.vdibl = 0;
  p.zeta = 0.25;
  p.theta = 0.04;
  p.gain = 0;
  p.lambda = 0.12;
  p.msat = 3;
  p.cgso = 0.9e-17;
  p.cgdo = 0.9e-17;
  return p;
}

// Per-width cards of a planar device, with is, cox, cgso and cgdo at wref = 1 um and lref = 130 nm. Their junctions
// are of the size of the SG13G2 kit's, with pb and pbsw below 0.8 V so that 0.4 V forward lies past the knee; they
// enter only instances with areas or perimeters.
inline Parameters n_width_card() {
  Parameters p = n_card();
  p.is = 2.5e-6;
  p.n = 1.25;
  p.ideality = 1.2;
  p.vt0 = 0.35;
  p.cox = 1.9e-15;
  p.sigma = 0.01;
  p.vdibl = 0.25;
  p.zeta = 0.1;
  p.theta = 0.2;
  p.gain = 0.3;
  p.lambda = 0.08;
  p.cgso = 3e-16;
  p.cgdo = 3.1e-16;
  p.cj = 9.5e-4;
  p.mj = 0.42;
  p.pb = 0.74;
  p.cjsw = 5.2e-11;
  p.mjsw = 0.28;
  p.pbsw = 0.66;
  p.lref = 130e-9;
  p.wref = 1e-6;
  return p;
}

inline Parameters p_width_card() {
  Parameters p = p_card();
  p.is = 0.8e-6;
  p.n = 1.3;
  p.ideality = 1.17;
  p.vt0 = 0.33;
  p.cox = 1.8e-15;
  p.sigma = 0.012;
  p.vdibl = 0.22;
  p.zeta = 0.05;
  p.theta = 0.15;
  p.gain = 0.28;
  p.lambda = 0.1;
  p.cgso = 2.8e-16;
  p.cgdo = 2.9e-16;
  p.cj = 1.05e-3;
  p.mj = 0.38;
  p.pb = 0.71;
  p.cjsw = 4.6e-11;
  p.mjsw = 0.31;
  p.pbsw = 0.62;
  p.lref = 130e-9;
  p.wref = 1e-6;
  return p;
}

constexpr double rail = 0.7;  // V, body of the p-type card

// Terminals from type-normalised voltages: the n-type body is at 0 V, the p-type body at the rail.
inline Terminals terminals_of(const Parameters& p, double vd, double vg, double vs) {
  if (p.type == 1) return {vd, vg, vs, 0};
  return {rail - vd, rail - vg, rail - vs, rail};
}

}  // namespace eracm::model::testing
