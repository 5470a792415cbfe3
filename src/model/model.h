#pragma once

#include <string>
#include <vector>

namespace eracm::model {

// CARD PARAMETERS
// Names are those of the Verilog-A model and of the .model cards. A card with wref = 0 holds is, cox, cgso and cgdo
// per fin at length lref, and a card with wref > 0 holds them per wref of width at lref.
struct Parameters {
  int type = 1;         // +1 n-type, -1 p-type
  double is = 0;        // normalization current I_S, A per fin, or per wref of width, at lref
  double n = 1;         // slope factor
  double ideality = 1;  // m, which scales phi_t in the normalised voltages and the charges
  double vt0 = 0;       // V
  double cox = 0;       // gate oxide capacitance C_ox, F per fin, or per wref of width, at lref
  double sigma = 0;     // drain-induced barrier lowering, V/V
  double vdibl = 0;     // V; sigma acts on vdibl asinh(V/vdibl) of the drain and source voltages, on V itself at 0
  // A candidate of the weak-inversion study in the C++ copy alone, never written to a card: the slope factor of
  // V_P(V_G) far below threshold, blended into n above it. 0 leaves V_P as the paper gives it.
  double weak_slope = 0;
  double zeta = 0;      // velocity saturation
  double theta = 0;     // mobility reduction
  double gain = 0;      // mobility rise with the channel charge
  double lambda = 0;    // channel-length modulation, 1/V
  double msat = 4;      // order of the smooth saturation limit
  double cgso = 0;      // gate-source overlap and fringe, F per fin or per wref
  double cgdo = 0;      // gate-drain overlap and fringe, F per fin or per wref
  // Source and drain junctions to the body, from the instance's areas and perimeters. cj = cjsw = 0 leaves them out.
  double cj = 0;        // area capacitance at zero bias, F/m^2
  double mj = 0.5;      // area grading, inside (0, 1)
  double pb = 1;        // area built-in potential, V
  double cjsw = 0;      // perimeter capacitance at zero bias, F/m
  double mjsw = 0.33;   // perimeter grading, inside (0, 1)
  double pbsw = 1;      // perimeter built-in potential, V
  double lref = 20e-9;  // length at which is and cox hold, m
  double wref = 0;      // width at which is, cox, cgso and cgdo hold, m, 0 for a per-fin card
};

// The parameter names in card order, and access by name for the fitter and the card writer. weak_slope is not a
// card parameter, and get and set reach it by name for the study.
const std::vector<std::string>& parameter_names();
double get(const Parameters& parameters, const std::string& name);
void set(Parameters& parameters, const std::string& name, double value);

// The size factor is nfin on a per-fin card and width/wref on a per-width card. Current and charges are those of
// all multiplier devices together, which is what ngspice gives at the terminals for an instance with m.
struct Instance {
  double length = 20e-9;  // m
  double nfin = 1;
  double width = 0;       // m, total of all fingers
  double fingers = 1;     // ng, accepted and not used, since width is the total
  double multiplier = 1;  // m of the instance line
  double area_source = 0, area_drain = 0;            // as and ad, m^2, all fingers
  double perimeter_source = 0, perimeter_drain = 0;  // ps and pd, m, all fingers
};

// Terminal voltages as the simulator sees them.
struct Terminals {
  double vd = 0, vg = 0, vs = 0, vb = 0;
};

struct State {
  double id = 0;                            // A into the drain
  double qg = 0, qd = 0, qs = 0, qb = 0;    // terminal charges with overlap, C; they sum to zero
  double qi = 0;                            // inversion charge Q_I, C (type-normalised sign)
  double forward = 0, reverse = 0;          // i_f and i_r from the source and drain voltages
  double q_source = 0, q_drain = 0;         // normalised charges used for current and charge, after the limit
  double vdsat = 0;                         // |V_DS| at which the velocity limit holds the drain charge, V; 0 for zeta = 0
  double qjd = 0, qjs = 0;                  // junction charges on the drain and source, C; part of qd and qs
  double cjd = 0, cjs = 0;                  // junction capacitances of the drain and source, F
};

double thermal_voltage(double celsius);

// INVERSION
// q with q + ln q = x + 1, by a fixed count of bracketed Halley steps; finite and positive for every finite x.
double charge_of_voltage(double x);
// i_f for x = (V_P - V_S)/phi_t, and back. i_P = 3, so x = 0 gives i_f = 3.
double level_of_voltage(double x);
double voltage_of_level(double level);

// JUNCTIONS
// Each part is the depletion charge of a step junction with grading mj: C = c0 (1 - u/pb)^-mj at forward bias u,
// continued as a straight line in u from u = junction_knee pb, where the power law would diverge. The charge is the
// integral of C from 0 V, so it is 0 at zero bias in both directions.
constexpr double junction_knee = 0.5;
struct JunctionPart {
  double charge = 0;       // C per unit of area or perimeter, on the body side (p side of an n-type device)
  double capacitance = 0;  // F per unit
};
JunctionPart junction_part(double zero_bias, double grading, double potential, double forward);
// The junction of one terminal with its area and perimeter, at the type-normalised terminal-to-body voltage
// (reverse bias above 0): the charge on the terminal, type-normalised, and its capacitance, for one device.
JunctionPart junction(const Parameters& parameters, double area, double perimeter, double terminal_voltage);

State evaluate(const Parameters& parameters, const Instance& instance, const Terminals& terminals, double celsius = 25);

// cgg, cgs and cgd as BSIM-CMG gives them: cgg = dQg/dVg, cgs = -dQg/dVs, cgd = -dQg/dVd.
struct Capacitances {
  double cgg = 0, cgs = 0, cgd = 0;
};
Capacitances capacitances(const Parameters& parameters, const Instance& instance, const Terminals& terminals,
                          double celsius = 25);

}  // namespace eracm::model
