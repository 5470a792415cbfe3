#include "cell/tables.h"

#include <algorithm>
#include <cmath>

namespace eracm::cell {

std::vector<double> refine_axis(const std::vector<double>& index, const std::string& what) {
  if (index.size() < 2) throw CellError(what + ": an index needs two or more points");
  for (std::size_t i = 0; i < index.size(); ++i) {
    if (!std::isfinite(index[i]) || index[i] <= 0) throw CellError(what + ": index values must be positive");
    if (i > 0 && index[i] <= index[i - 1]) throw CellError(what + ": index values must increase");
  }
  std::vector<double> axis;
  for (std::size_t i = 0; i < index.size(); ++i) {
    if (i > 0) axis.push_back(std::sqrt(index[i - 1] * index[i]));
    axis.push_back(index[i]);
  }
  return axis;
}

Grid refine_grid(const kit::Index& index, const std::string& cell) {
  Grid grid;
  grid.slew = refine_axis(index.slew, cell + " slew index");
  grid.load = refine_axis(index.load, cell + " load index");
  return grid;
}

Matrix worst_of(const std::vector<const Matrix*>& tables, const std::string& what) {
  if (tables.empty() || tables.front() == nullptr) throw CellError(what + ": no table to take the worst of");
  Matrix worst = *tables.front();
  for (const Matrix* table : tables) {
    if (table == nullptr || table->size() != worst.size())
      throw CellError(what + ": tables differ in shape");
    for (std::size_t i = 0; i < worst.size(); ++i) {
      if ((*table)[i].size() != worst[i].size()) throw CellError(what + ": tables differ in shape");
      for (std::size_t j = 0; j < worst[i].size(); ++j) worst[i][j] = std::max(worst[i][j], (*table)[i][j]);
    }
  }
  return worst;
}

std::vector<TimingGroup> timing_groups(const Tables& tables) {
  std::vector<TimingGroup> groups;
  for (int pin = 0; pin < tables.function.inputs_count(); ++pin) {
    std::vector<const ArcTables*> states;
    std::vector<Arc> arcs;
    for (const ArcTables& entry : tables.arcs) {
      if (entry.arc.pin != pin) continue;
      states.push_back(&entry);
      arcs.push_back(entry.arc);
    }
    const std::string& name = tables.function.inputs[static_cast<std::size_t>(pin)];
    if (states.empty()) throw CellError(tables.cell + ": input " + name + " has no arc");

    // DEFAULT ARC
    TimingGroup group;
    group.pin = name;
    group.sense = pin_sense(arcs, pin);
    auto collect = [&](Matrix ArcTables::*member) {
      std::vector<const Matrix*> list;
      for (const ArcTables* state : states) list.push_back(&(state->*member));
      return worst_of(list, tables.cell + " " + name);
    };
    group.cell_rise = collect(&ArcTables::cell_rise);
    group.cell_fall = collect(&ArcTables::cell_fall);
    group.rise_transition = collect(&ArcTables::rise_transition);
    group.fall_transition = collect(&ArcTables::fall_transition);
    groups.push_back(group);

    // CONDITIONAL ARCS
    if (states.size() < 2) continue;
    for (const ArcTables* state : states) {
      TimingGroup conditional;
      conditional.pin = name;
      conditional.sense = state->arc.sense;
      conditional.condition = state->arc;
      conditional.cell_rise = state->cell_rise;
      conditional.cell_fall = state->cell_fall;
      conditional.rise_transition = state->rise_transition;
      conditional.fall_transition = state->fall_transition;
      groups.push_back(conditional);
    }
  }
  return groups;
}

void check_tables(const Tables& tables) {
  const std::string& cell = tables.cell;
  if (tables.grid.slew.empty() || tables.grid.load.empty()) throw CellError(cell + ": empty grid");
  if (tables.arcs.empty()) throw CellError(cell + ": no arcs");
  auto check = [&](const Matrix& matrix, const std::string& name, const Arc& arc) {
    const std::string where = cell + " " + arc.label(tables.function) + " " + name;
    if (matrix.size() != tables.grid.slew.size()) throw CellError(where + ": wrong number of slew rows");
    for (const auto& row : matrix) {
      if (row.size() != tables.grid.load.size()) throw CellError(where + ": wrong number of load columns");
      for (double value : row)
        if (!std::isfinite(value)) throw CellError(where + ": value is not finite");
    }
  };
  for (const ArcTables& entry : tables.arcs) {
    check(entry.cell_rise, "cell_rise", entry.arc);
    check(entry.cell_fall, "cell_fall", entry.arc);
    check(entry.rise_transition, "rise_transition", entry.arc);
    check(entry.fall_transition, "fall_transition", entry.arc);
  }
  for (const std::string& input : tables.function.inputs) {
    auto found = tables.capacitance.find(input);
    if (found == tables.capacitance.end()) throw CellError(cell + ": input " + input + " has no capacitance");
    if (!(found->second.rise > 0) || !(found->second.fall > 0) || !std::isfinite(found->second.value()))
      throw CellError(cell + ": input " + input + " has a capacitance that is not positive");
  }
}

}  // namespace eracm::cell
