#include "model/model.h"

#include <cmath>
#include <iterator>
#include <stdexcept>

namespace eracm::model {

namespace {

// PHYSICAL CONSTANTS
// The values that OpenVAF uses for $vt, so that both copies of the model see the same phi_t.
constexpr double boltzmann = 1.3806488e-23;  // J/K
constexpr double charge_unit = 1.602176565e-19;  // C
constexpr double kelvin_offset = 273.15;

constexpr int halley_steps = 6;
constexpr double bracket_ratio = 10;
constexpr double start_floor = -600;  // keeps exp(z) of the start above the underflow limit

// FORWARD DERIVATIVES
// A value with its derivative along one voltage, for exact capacitances.
struct Dual {
  double value = 0;
  double slope = 0;
  Dual() = default;
  Dual(double v, double s = 0) : value(v), slope(s) {}
};

Dual operator+(Dual a, Dual b) { return {a.value + b.value, a.slope + b.slope}; }
Dual operator-(Dual a, Dual b) { return {a.value - b.value, a.slope - b.slope}; }
Dual operator-(Dual a) { return {-a.value, -a.slope}; }
Dual operator*(Dual a, Dual b) { return {a.value * b.value, a.slope * b.value + a.value * b.slope}; }
Dual operator/(Dual a, Dual b) {
  return {a.value / b.value, (a.slope * b.value - a.value * b.slope) / (b.value * b.value)};
}
Dual sqrt(Dual a) {
  double root = std::sqrt(a.value);
  return {root, a.slope / (2 * root)};
}
Dual log(Dual a) { return {std::log(a.value), a.slope / a.value}; }
Dual asinh(Dual a) { return {std::asinh(a.value), a.slope / std::sqrt(1 + a.value * a.value)}; }
Dual exp(Dual a) {
  double power = std::exp(a.value);
  return {power, power * a.slope};
}
Dual pow(Dual a, double exponent) {
  double power = std::pow(a.value, exponent);
  return {power, exponent * std::pow(a.value, exponent - 1) * a.slope};
}

double value_of(double a) { return a; }
double value_of(Dual a) { return a.value; }

double inversion(double x) { return charge_of_voltage(x); }
Dual inversion(Dual x) {
  double q = charge_of_voltage(x.value);
  return {q, x.slope * q / (1 + q)};  // dq/dx of q + ln q = x + 1
}

// CHARGE PARTITION
// Q_S of Table I over -C_ox n phi_t, as a polynomial in the near and far charges; Q_D is the same with the sides exchanged.
template <typename T>
T partition(T near, T far, T sum) {
  return (40 * near + 20 * far + 45 * near * near + 50 * near * far + 25 * far * far + 12 * near * near * near +
          24 * near * near * far + 16 * near * far * far + 8 * far * far * far) /
         (30 * sum * sum);
}

// JUNCTION DEPLETION
// Q(u) = c0 pb/(1 - mj) (1 - (1 - u/pb)^(1 - mj)) below the knee, and above it the charge of the straight-line
// continuation of C, whose value and slope meet the power law at the knee.
template <typename T>
T depletion(double zero_bias, double grading, double potential, T forward) {
  using std::pow;
  const double knee = junction_knee * potential;
  if (value_of(forward) < knee) {
    return zero_bias * potential / (1 - grading) * (1 - pow(1 - forward / potential, 1 - grading));
  }
  const double at_knee = potential / (1 - grading) * (1 - std::pow(1 - junction_knee, 1 - grading));
  const double denominator = std::pow(1 - junction_knee, 1 + grading);
  const double constant = 1 - junction_knee * (1 + grading);
  return zero_bias * (at_knee + (constant * (forward - knee) + grading / (2 * potential) * (forward * forward - knee * knee)) /
                                    denominator);
}

double depletion_capacitance(double zero_bias, double grading, double potential, double forward) {
  const double knee = junction_knee * potential;
  if (forward < knee) return zero_bias * std::pow(1 - forward / potential, -grading);
  return zero_bias * (1 - junction_knee * (1 + grading) + grading * forward / potential) /
         std::pow(1 - junction_knee, 1 + grading);
}

// The terminal's charge, type-normalised: the body side holds +Q at forward bias u = -V, the terminal -Q.
// A part without size or capacitance is skipped, which keeps the fitter's many evaluations of the bare test device
// as fast as before.
template <typename T>
T junction_charge(const Parameters& p, double area, double perimeter, T terminal_voltage) {
  T charge = 0;
  if (area > 0 && p.cj > 0) charge = charge - area * depletion(p.cj, p.mj, p.pb, -terminal_voltage);
  if (perimeter > 0 && p.cjsw > 0) charge = charge - perimeter * depletion(p.cjsw, p.mjsw, p.pbsw, -terminal_voltage);
  return charge;
}

// CORE
template <typename T>
struct Core {
  T id, qg, qd, qs, qb, qi, qjd, qjs;
  double forward = 0, reverse = 0, q_source = 0, q_drain = 0, vdsat = 0;
};

template <typename T>
Core<T> solve(const Parameters& p, const Instance& instance, T vd_terminal, T vg_terminal, T vs_terminal,
              T vb_terminal, double celsius) {
  using std::asinh;
  using std::exp;
  using std::log;
  using std::pow;
  using std::sqrt;

  // The ideality m scales phi_t wherever a voltage is normalised and in the charges, so the gate slope in weak
  // inversion is n*m and the source slope m, while strong inversion keeps (V_P - V_S)/(m phi_t) against I_S.
  double phit = thermal_voltage(celsius) * p.ideality;
  double type = p.type;
  T vg = type * (vg_terminal - vb_terminal);
  T vd = type * (vd_terminal - vb_terminal);
  T vs = type * (vs_terminal - vb_terminal);

  // SIZE
  // The Verilog-A leaves m to the simulator. Here it is part of the size, so that current and charges are the
  // figures at the terminals.
  double size = (p.wref > 0 ? instance.width / p.wref : instance.nfin) * instance.multiplier;
  double current_scale = p.is * size * p.lref / instance.length;
  double cox = p.cox * size * instance.length / p.lref;

  // LEVELS
  // With vdibl > 0 the DIBL term takes vdibl asinh(V/vdibl) of each terminal voltage, which grows as V near 0 and
  // as a logarithm beyond vdibl, and is odd, so the sum stays symmetric in drain and source.
  auto barrier = [&](T v) -> T { return p.vdibl > 0 ? p.vdibl * asinh(v / p.vdibl) : v; };
  T drive = vg - p.vt0 + p.sigma * (barrier(vd) + barrier(vs));
  T vp = drive / p.n;
  if (p.weak_slope > 0) {
    // The softplus of -drive over the width n phi_t is -drive far below threshold and 0 far above it.
    const double width = p.n * phit;
    T z = -drive / width;
    T softplus = value_of(z) > 0 ? z + log(1 + exp(-z)) : log(1 + exp(z));
    vp = vp + (1 / p.n - 1 / p.weak_slope) * width * softplus;
  }
  T xs = (vp - vs) / phit;
  T xd = (vp - vd) / phit;
  T qs = inversion(xs);
  T qd = inversion(xd);

  // ORIENTATION
  // The side is chosen from the voltages, which orders q_s and q_d the same way and keeps ties exact under exchange.
  bool forward = value_of(vs) <= value_of(vd);
  double sign = forward ? 1 : -1;
  T q_high = forward ? qs : qd;
  T x_high = forward ? xs : xd;
  T vds = forward ? vd - vs : vs - vd;

  // VELOCITY SATURATION
  T vdseff = vds;
  double vdsat = 0;
  if (p.zeta > 0) {
    T radical = sqrt((1 + p.zeta) * (1 + p.zeta) + 2 * p.zeta * q_high);
    T total = (1 + p.zeta) + radical;
    T vdsat_t = phit * (2 * q_high / total + log((radical + 1 - p.zeta) * total / (2 * p.zeta * (2 + q_high))));
    vdsat = value_of(vdsat_t);
    T ratio = vds / vdsat_t;
    if (value_of(ratio) > 1) {
      vdseff = vdsat_t / pow(1 + pow(1 / ratio, p.msat), 1 / p.msat);
    } else if (value_of(ratio) > 0) {
      vdseff = vds / pow(1 + pow(ratio, p.msat), 1 / p.msat);
    }
  }
  T q_low = inversion(x_high - vdseff / phit);

  // CURRENT
  T u = q_high - q_low;
  T level = u * (u + 2 * q_low + 2);
  T id = sign * current_scale * level * (1 + p.lambda * (vds - vdseff)) * (1 + p.gain * (q_high + q_low) / 2) /
         ((1 + p.zeta * u) * (1 + p.theta * (q_high + q_low) / 2));

  // CHARGES
  // Table I rewritten in a = q_s' and b = q_d', which removes the cancellation of its -1 and -1/2 in weak inversion.
  T a = forward ? q_high : q_low;
  T b = forward ? q_low : q_high;
  T sum = 2 + a + b;
  T scale = -cox * p.n * phit;
  T qi = scale * (3 * (a + b) + 2 * (a * a + a * b + b * b)) / (3 * sum);
  T qs_channel = scale * partition(a, b, sum);
  T qd_channel = scale * partition(b, a, sum);
  T qb = -((p.n - 1) / p.n) * qi;
  T qg = -(qi + qb);

  // OVERLAP
  T overlap_source = p.cgso * size * (vg - vs);
  T overlap_drain = p.cgdo * size * (vg - vd);
  qg = qg + overlap_source + overlap_drain;
  qs_channel = qs_channel - overlap_source;
  qd_channel = qd_channel - overlap_drain;

  // JUNCTIONS
  // The areas and perimeters are totals of the instance, so only the multiplier scales them.
  T junction_drain = instance.multiplier * junction_charge(p, instance.area_drain, instance.perimeter_drain, vd);
  T junction_source = instance.multiplier * junction_charge(p, instance.area_source, instance.perimeter_source, vs);

  Core<T> core;
  core.id = type * id;
  core.qg = type * qg;
  core.qd = type * (qd_channel + junction_drain);
  core.qs = type * (qs_channel + junction_source);
  core.qb = type * (qb - junction_drain - junction_source);
  core.qjd = type * junction_drain;
  core.qjs = type * junction_source;
  core.qi = qi;
  core.forward = value_of(qs) * (value_of(qs) + 2);
  core.reverse = value_of(qd) * (value_of(qd) + 2);
  core.q_source = value_of(a);
  core.q_drain = value_of(b);
  core.vdsat = vdsat;
  return core;
}

void check(bool condition, const std::string& message) {
  if (!condition) throw std::runtime_error("eracm model: " + message);
}

void check_inputs(const Parameters& p, const Instance& instance, double celsius) {
  check(p.type == 1 || p.type == -1, "type must be 1 or -1, got " + std::to_string(p.type));
  const double values[] = {p.is,   p.n,    p.ideality, p.vt0,  p.cox,  p.sigma, p.vdibl, p.zeta, p.theta,
                           p.gain, p.lambda, p.msat,  p.cgso, p.cgdo, p.cj,    p.mj,    p.pb,   p.cjsw,
                           p.mjsw, p.pbsw, p.lref,    p.wref};
  for (std::size_t index = 0; index < std::size(values); ++index) {
    check(std::isfinite(values[index]), "parameter " + parameter_names()[index + 1] + " is not finite");
  }
  check(p.is >= 0, "parameter is must not be negative");
  check(p.n > 0, "parameter n must be positive");
  check(p.ideality > 0, "parameter ideality must be positive");
  check(std::isfinite(p.weak_slope) && p.weak_slope >= 0, "parameter weak_slope must not be negative");
  check(p.cox >= 0, "parameter cox must not be negative");
  check(p.zeta >= 0, "parameter zeta must not be negative");
  check(p.theta >= 0, "parameter theta must not be negative");
  check(p.gain >= 0, "parameter gain must not be negative");
  check(p.vdibl >= 0, "parameter vdibl must not be negative");
  check(p.lambda >= 0, "parameter lambda must not be negative");
  check(p.msat >= 1, "parameter msat must be at least 1");
  check(p.cj >= 0, "parameter cj must not be negative");
  check(p.cjsw >= 0, "parameter cjsw must not be negative");
  check(p.mj > 0 && p.mj < 1, "parameter mj must lie inside (0, 1)");
  check(p.mjsw > 0 && p.mjsw < 1, "parameter mjsw must lie inside (0, 1)");
  check(p.pb > 0, "parameter pb must be positive");
  check(p.pbsw > 0, "parameter pbsw must be positive");
  check(p.lref > 0, "parameter lref must be positive");
  check(p.wref >= 0, "parameter wref must not be negative");
  check(std::isfinite(instance.length) && instance.length > 0, "instance length must be positive");
  check(std::isfinite(instance.nfin) && instance.nfin > 0, "instance nfin must be positive");
  check(std::isfinite(instance.width) && instance.width >= 0, "instance width must not be negative");
  check(p.wref == 0 || instance.width > 0, "instance width must be positive on a per-width card (wref > 0)");
  check(std::isfinite(instance.fingers) && instance.fingers >= 1, "instance fingers must be at least 1");
  check(std::isfinite(instance.multiplier) && instance.multiplier > 0, "instance multiplier must be positive");
  const double geometry[] = {instance.area_source, instance.area_drain, instance.perimeter_source,
                             instance.perimeter_drain};
  for (double value : geometry) {
    check(std::isfinite(value) && value >= 0, "instance areas and perimeters must not be negative");
  }
  check(std::isfinite(celsius) && celsius > -kelvin_offset, "temperature is below absolute zero");
}

template <typename Card>
auto field(Card& p, const std::string& name) -> decltype(&p.is) {
  if (name == "is") return &p.is;
  if (name == "n") return &p.n;
  if (name == "ideality") return &p.ideality;
  if (name == "vt0") return &p.vt0;
  if (name == "cox") return &p.cox;
  if (name == "sigma") return &p.sigma;
  if (name == "vdibl") return &p.vdibl;
  if (name == "weak_slope") return &p.weak_slope;
  if (name == "zeta") return &p.zeta;
  if (name == "theta") return &p.theta;
  if (name == "gain") return &p.gain;
  if (name == "lambda") return &p.lambda;
  if (name == "msat") return &p.msat;
  if (name == "cgso") return &p.cgso;
  if (name == "cgdo") return &p.cgdo;
  if (name == "cj") return &p.cj;
  if (name == "mj") return &p.mj;
  if (name == "pb") return &p.pb;
  if (name == "cjsw") return &p.cjsw;
  if (name == "mjsw") return &p.mjsw;
  if (name == "pbsw") return &p.pbsw;
  if (name == "lref") return &p.lref;
  if (name == "wref") return &p.wref;
  throw std::runtime_error("eracm model: unknown parameter '" + name + "'");
}

}  // namespace

// PARAMETERS
const std::vector<std::string>& parameter_names() {
  static const std::vector<std::string> names = {"type",  "is",    "n",    "ideality", "vt0",  "cox",  "sigma",
                                                 "vdibl", "zeta",  "theta", "gain",    "lambda", "msat", "cgso",
                                                 "cgdo",  "cj",    "mj",   "pb",       "cjsw", "mjsw", "pbsw",
                                                 "lref",  "wref"};
  return names;
}

double get(const Parameters& parameters, const std::string& name) {
  if (name == "type") return parameters.type;
  return *field(parameters, name);
}

void set(Parameters& parameters, const std::string& name, double value) {
  if (name == "type") {
    if (value != 1 && value != -1) {
      throw std::runtime_error("eracm model: parameter type must be 1 or -1, got " + std::to_string(value));
    }
    parameters.type = static_cast<int>(value);
    return;
  }
  *field(parameters, name) = value;
}

double thermal_voltage(double celsius) { return (celsius + kelvin_offset) * (boltzmann / charge_unit); }

// INVERSION
double charge_of_voltage(double x) {
  double z = x + 1;
  double q = z > 1 ? z - std::log(z) : std::exp(std::fmax(z, start_floor));

  // Each step stays inside (q/10, 10q), and a step that is not a number falls to the lower edge.
  for (int step = 0; step < halley_steps; ++step) {
    double f = q + std::log(q) - z;
    double next = q - 2 * f * q * (q + 1) / (2 * (q + 1) * (q + 1) + f);  // f' = 1 + 1/q and f'' = -1/q^2 scaled by q^2
    double lower = q / bracket_ratio;
    double upper = q * bracket_ratio;
    if (!(next > lower)) next = lower;
    if (!(next < upper)) next = upper;
    q = next;
  }
  return q;
}

double level_of_voltage(double x) {
  double q = charge_of_voltage(x);
  return q * (q + 2);
}

double voltage_of_level(double level) {
  if (!(level > 0) || !std::isfinite(level)) {
    throw std::runtime_error("eracm model: level must be positive and finite, got " + std::to_string(level));
  }
  double q = level / (1 + std::sqrt(1 + level));
  return q - 1 + std::log(q);
}

// JUNCTIONS
JunctionPart junction_part(double zero_bias, double grading, double potential, double forward) {
  check(std::isfinite(zero_bias) && zero_bias >= 0, "junction zero-bias capacitance must not be negative");
  check(grading > 0 && grading < 1, "junction grading must lie inside (0, 1)");
  check(std::isfinite(potential) && potential > 0, "junction potential must be positive");
  check(std::isfinite(forward), "junction bias is not finite");
  return {depletion(zero_bias, grading, potential, forward),
          depletion_capacitance(zero_bias, grading, potential, forward)};
}

JunctionPart junction(const Parameters& parameters, double area, double perimeter, double terminal_voltage) {
  const auto area_part = junction_part(parameters.cj, parameters.mj, parameters.pb, -terminal_voltage);
  const auto perimeter_part = junction_part(parameters.cjsw, parameters.mjsw, parameters.pbsw, -terminal_voltage);
  return {-(area * area_part.charge + perimeter * perimeter_part.charge),
          area * area_part.capacitance + perimeter * perimeter_part.capacitance};
}

// EVALUATION
State evaluate(const Parameters& parameters, const Instance& instance, const Terminals& terminals, double celsius) {
  check_inputs(parameters, instance, celsius);
  Core<double> core =
      solve<double>(parameters, instance, terminals.vd, terminals.vg, terminals.vs, terminals.vb, celsius);

  State state;
  state.id = core.id;
  state.qg = core.qg;
  state.qd = core.qd;
  state.qs = core.qs;
  state.qb = core.qb;
  state.qi = core.qi;
  state.forward = core.forward;
  state.reverse = core.reverse;
  state.q_source = core.q_source;
  state.q_drain = core.q_drain;
  state.vdsat = core.vdsat;
  state.qjd = core.qjd;
  state.qjs = core.qjs;
  if (instance.area_drain > 0 || instance.perimeter_drain > 0 || instance.area_source > 0 ||
      instance.perimeter_source > 0) {
    const double vd = parameters.type * (terminals.vd - terminals.vb);
    const double vs = parameters.type * (terminals.vs - terminals.vb);
    state.cjd = instance.multiplier *
                junction(parameters, instance.area_drain, instance.perimeter_drain, vd).capacitance;
    state.cjs = instance.multiplier *
                junction(parameters, instance.area_source, instance.perimeter_source, vs).capacitance;
  }
  return state;
}

Capacitances capacitances(const Parameters& parameters, const Instance& instance, const Terminals& terminals,
                          double celsius) {
  check_inputs(parameters, instance, celsius);
  auto gate_charge_slope = [&](int node) {
    Dual vd(terminals.vd, node == 0), vg(terminals.vg, node == 1), vs(terminals.vs, node == 2), vb(terminals.vb);
    return solve<Dual>(parameters, instance, vd, vg, vs, vb, celsius).qg.slope;
  };

  Capacitances result;
  result.cgd = -gate_charge_slope(0);
  result.cgg = gate_charge_slope(1);
  result.cgs = -gate_charge_slope(2);
  return result;
}

}  // namespace eracm::model
