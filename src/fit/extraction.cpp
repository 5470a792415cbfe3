#include <algorithm>
#include <cmath>
#include <numeric>

#include "deck/deck.h"
#include "fit/detail.h"
#include "fit/fit.h"

namespace eracm::fit {

namespace {

std::string where(const Sweep& sweep) { return "sweep at V_G = " + deck::number(sweep.vg) + " V"; }

// Point order of rising V_S. A sweep may come in either direction, but never with a repeated or unordered V_S.
std::vector<std::size_t> rising_order(const Sweep& sweep) {
  const std::size_t size = sweep.vs.size();
  if (size < 2) throw FitError(where(sweep) + ": fewer than two points");
  for (const auto* values : {&sweep.id, &sweep.gms, &sweep.gmg, &sweep.gmd}) {
    if (values->size() != size) throw FitError(where(sweep) + ": columns of unequal length");
  }
  for (std::size_t index = 0; index < size; ++index) {
    for (const auto* values : {&sweep.vs, &sweep.id, &sweep.gms, &sweep.gmg, &sweep.gmd}) {
      if (!std::isfinite((*values)[index])) {
        throw FitError(where(sweep) + ": point " + std::to_string(index + 1) + " is not finite");
      }
    }
  }

  std::vector<std::size_t> order(size);
  std::iota(order.begin(), order.end(), 0);
  const bool descending = sweep.vs.back() < sweep.vs.front();
  if (descending) std::reverse(order.begin(), order.end());
  for (std::size_t index = 1; index < size; ++index) {
    if (!(sweep.vs[order[index]] > sweep.vs[order[index - 1]])) {
      throw FitError(where(sweep) + ": V_S is not monotonic at point " + std::to_string(order[index] + 1));
    }
  }
  return order;
}

double lerp(double a, double b, double t) { return a + t * (b - a); }

// |I_D| at V_S = target by linear interpolation, or nothing when the target lies outside the sweep.
std::optional<double> current_at(const Sweep& sweep, const std::vector<std::size_t>& order, double target) {
  for (std::size_t index = 0; index + 1 < order.size(); ++index) {
    const std::size_t a = order[index], b = order[index + 1];
    if (sweep.vs[a] <= target && target <= sweep.vs[b]) {
      const double t = (target - sweep.vs[a]) / (sweep.vs[b] - sweep.vs[a]);
      return std::fabs(lerp(sweep.id[a], sweep.id[b], t));
    }
  }
  return std::nullopt;
}

double universal(double level) { return (1 + std::sqrt(1 + level)) / 2; }

constexpr double search_margin = 1e-9;  // V; ngspice accumulates its sweep steps

}  // namespace

// SUMMARY
PinchLine fit_pinch_line(const std::vector<PinchPoint>& points, const std::string& where) {
  if (points.size() < 2) throw FitError(where + ": fewer than two V_P points for the V_P line");
  const double count = static_cast<double>(points.size());
  double mean_gate = 0, mean_pinch = 0;
  for (const auto& point : points) {
    mean_gate += point.vg / count;
    mean_pinch += point.vp / count;
  }
  double covariance = 0, variance = 0;
  for (const auto& point : points) {
    covariance += (point.vg - mean_gate) * (point.vp - mean_pinch);
    variance += (point.vg - mean_gate) * (point.vg - mean_gate);
  }
  const double slope = covariance / variance;
  if (!(slope > 0)) throw FitError(where + ": V_P does not rise with V_G");
  const double intercept = mean_pinch - slope * mean_gate;

  PinchLine line;
  line.n_slope = 1 / slope;
  line.vt0 = -intercept / slope;
  for (const auto& point : points) {
    line.worst_residual = std::max(line.worst_residual, std::fabs(point.vp - (point.vg - line.vt0) / line.n_slope));
  }
  return line;
}

double median(std::vector<double> values) {
  if (values.empty()) throw FitError("median of no values");
  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

void summarise(Extraction& result, const std::string& card) {
  if (static_cast<int>(result.crossings.size()) < minimum_crossings) {
    throw FitError("card " + card + ": " + std::to_string(result.crossings.size()) + " V_G values cross " +
                   deck::number(crossing_ratio) + ", at least " + std::to_string(minimum_crossings) + " are needed");
  }

  // Normalisation current and slope factor
  std::vector<double> currents, slopes;
  for (const auto& crossing : result.crossings) {
    currents.push_back(crossing.is);
    slopes.push_back(crossing.n);
  }
  result.is = median(currents);
  const auto [least, greatest] = std::minmax_element(currents.begin(), currents.end());
  if (!(*least > 0)) throw FitError("card " + card + ": an I_S(V_G) is not positive");
  result.spread = *greatest / *least;
  result.n_ratio = median(slopes);

  // V_P = (V_G - V_T0)/n by least squares
  std::vector<PinchPoint> points;
  for (const auto& crossing : result.crossings) points.push_back({crossing.vg, crossing.vs});
  const auto line = fit_pinch_line(points, "card " + card);
  result.n_slope = line.n_slope;
  result.vt0 = line.vt0;
  result.vp_worst_residual = line.worst_residual;
}

const std::vector<double>& departure_levels() {
  static const std::vector<double> levels = {0.1, 1, 10, 100};
  return levels;
}

// CROSSING
std::optional<Crossing> find_crossing(const Sweep& sweep, double phit, double ideality) {
  const auto order = rising_order(sweep);
  if (!(ideality > 0) || !std::isfinite(ideality)) throw FitError(where(sweep) + ": the ideality is not positive");
  const double target = crossing_ratio * ideality;

  // Crossings are looked for up to V_S = V_G. The sweep runs on past V_G for the guard points alone, and on past V_D
  // the channel conducts in reverse.
  std::optional<Crossing> best;
  for (std::size_t index = 0; index + 1 < order.size(); ++index) {
    const std::size_t a = order[index], b = order[index + 1];
    if (sweep.vs[b] > sweep.vg + search_margin) break;
    if (!(sweep.gms[a] > 0 && sweep.gms[b] > 0)) continue;
    const double above = sweep.id[a] / (phit * sweep.gms[a]);
    const double below = sweep.id[b] / (phit * sweep.gms[b]);
    if (!(above > target && below <= target)) continue;

    const double t = (above - target) / (above - below);
    Crossing crossing;
    crossing.vg = sweep.vg;
    crossing.vs = lerp(sweep.vs[a], sweep.vs[b], t);
    crossing.id = lerp(sweep.id[a], sweep.id[b], t);
    crossing.is = crossing.id / 3;
    const double gms = lerp(sweep.gms[a], sweep.gms[b], t);
    const double gmg = lerp(sweep.gmg[a], sweep.gmg[b], t);
    if (!(gmg > 0)) {
      throw FitError(where(sweep) + ": g_mg at the crossing near V_S = " + deck::number(crossing.vs) +
                     " V is not positive");
    }
    crossing.n = gms / gmg;

    // Leakage guard: gate leakage and GIDL lift the ratio again at low currents, which gives a second crossing.
    // Its current barely falls further into weak inversion, where a channel current falls about e^6 over the
    // offset at any temperature. A crossing whose guard point lies past the end of the sweep cannot be told apart,
    // so it is not taken.
    const auto reference = current_at(sweep, order, crossing.vs + guard_offset(phit, ideality));
    if (!reference) continue;
    crossing.reference = *reference;
    if (!(crossing.id >= guard_factor * crossing.reference)) continue;
    if (!best || crossing.id > best->id) best = crossing;
  }
  return best;
}

// IDEALITY
std::optional<IdealityReading> read_ideality(const Sweep& sweep, double is, double phit, double ideality) {
  const auto order = rising_order(sweep);
  if (!(sweep.vd > 0)) throw FitError(where(sweep) + ": the sweep's V_D is not known, so V_DS cannot be read");
  if (!(is > 0)) throw FitError(where(sweep) + ": I_S must be positive");
  for (std::size_t index = 0; index + 1 < order.size(); ++index) {
    const std::size_t a = order[index], b = order[index + 1];
    const double high = sweep.id[a] / is;
    const double low = sweep.id[b] / is;
    if (!(high >= ideality_level && low < ideality_level)) continue;
    if (!(sweep.gms[a] > 0 && sweep.gms[b] > 0)) return std::nullopt;
    const double t = (high - ideality_level) / (high - low);
    IdealityReading reading;
    reading.vg = sweep.vg;
    reading.vs = lerp(sweep.vs[a], sweep.vs[b], t);
    if (sweep.vd - reading.vs < ideality_drain_phit * phit) return std::nullopt;
    const auto reference = current_at(sweep, order, reading.vs + guard_offset(phit, ideality));
    if (!reference || !(ideality_level * is >= guard_factor * *reference)) return std::nullopt;
    const double measured = lerp(sweep.id[a] / (phit * sweep.gms[a]), sweep.id[b] / (phit * sweep.gms[b]), t);
    reading.ratio = measured / universal(ideality_level);
    return reading;
  }
  return std::nullopt;
}

// DEPARTURE
Departure departure_at(const Sweep& sweep, double is, double level, double phit) {
  if (!(is > 0) || !(level > 0)) throw FitError(where(sweep) + ": I_S and the level must be positive");
  const auto order = rising_order(sweep);
  const double first = sweep.id[order.front()] / is;
  if (!(first >= level)) {
    throw FitError(where(sweep) + ": i_f = " + deck::number(level) + " is above the swept range (largest i_f " +
                   deck::number(first) + ")");
  }

  for (std::size_t index = 0; index + 1 < order.size(); ++index) {
    const std::size_t a = order[index], b = order[index + 1];
    const double high = sweep.id[a] / is;
    const double low = sweep.id[b] / is;
    if (!(high >= level && low < level)) continue;
    if (!(sweep.gms[a] > 0 && sweep.gms[b] > 0)) {
      throw FitError(where(sweep) + ": g_ms is not positive at i_f = " + deck::number(level));
    }
    const double t = (high - level) / (high - low);
    Departure departure;
    departure.level = level;
    departure.measured = lerp(sweep.id[a] / (phit * sweep.gms[a]), sweep.id[b] / (phit * sweep.gms[b]), t);
    departure.universal = universal(level);
    departure.ratio = departure.measured / departure.universal;
    return departure;
  }
  throw FitError(where(sweep) + ": i_f = " + deck::number(level) + " is below the swept range");
}

// EXTRACTION
// The crossings at the ideality, I_S from them, and the ideality from the readings at that I_S, again until the
// ideality settles. With an ideality given, one pass at it.
Extraction extract(const std::vector<Sweep>& sweeps, double phit, const std::string& card,
                   std::optional<double> departure_gate, std::optional<double> given_ideality) {
  Extraction result;
  double ideality = given_ideality.value_or(1);
  bool settled = false;
  for (int iteration = 0; iteration < ideality_iterations && !settled; ++iteration) {
    result = Extraction();
    result.ideality = ideality;
    for (const auto& sweep : sweeps) {
      try {
        const auto crossing = find_crossing(sweep, phit, ideality);
        if (crossing) result.crossings.push_back(*crossing);
        else result.left_out.push_back(sweep.vg);
      } catch (const FitError& error) {
        throw FitError("card " + card + ": " + error.what());
      }
    }
    summarise(result, card);

    std::vector<double> ratios;
    const bool drain_known =
        std::all_of(sweeps.begin(), sweeps.end(), [](const Sweep& sweep) { return sweep.vd > 0; });
    for (const auto& sweep : sweeps) {
      if (given_ideality && !drain_known) break;  // the readings are only reported at a given ideality
      try {
        const auto reading = read_ideality(sweep, result.is, phit, ideality);
        if (reading) {
          result.readings.push_back(*reading);
          ratios.push_back(reading->ratio);
        } else {
          result.unread.push_back(sweep.vg);
        }
      } catch (const FitError& error) {
        throw FitError("card " + card + ": " + error.what());
      }
    }
    if (!ratios.empty()) result.ideality_read = median(ratios);
    if (given_ideality) {
      settled = true;
      break;
    }
    if (static_cast<int>(ratios.size()) < minimum_crossings) {
      throw FitError("card " + card + ": " + std::to_string(ratios.size()) + " sweeps give an ideality reading at i_f = " +
                     deck::number(ideality_level) + ", at least " + std::to_string(minimum_crossings) + " are needed");
    }
    if (!(result.ideality_read <= ideality_limit)) {
      throw FitError("card " + card + ": the ideality reads " + deck::number(result.ideality_read) +
                     ", above the limit of " + deck::number(ideality_limit));
    }
    const double next = result.ideality_read;
    settled = std::fabs(next - ideality) < ideality_settled;
    ideality = next;
  }
  if (!settled) {
    throw FitError("card " + card + ": the ideality did not settle in " + std::to_string(ideality_iterations) +
                   " passes of I_S and m (last " + deck::number(ideality) + ")");
  }

  // Departure from the universal curve
  if (!departure_gate) return result;
  const auto chosen = std::find_if(sweeps.begin(), sweeps.end(), [&](const Sweep& sweep) {
    return std::fabs(sweep.vg - *departure_gate) < 1e-9;
  });
  if (chosen == sweeps.end()) {
    throw FitError("card " + card + ": no sweep at V_G = " + deck::number(*departure_gate) + " V for the departure");
  }
  result.departure_gate = chosen->vg;
  for (const double level : departure_levels()) {
    try {
      result.departures.push_back(departure_at(*chosen, result.is, level, phit));
    } catch (const FitError& error) {
      throw FitError("card " + card + ": " + error.what());
    }
  }
  return result;
}

}  // namespace eracm::fit
