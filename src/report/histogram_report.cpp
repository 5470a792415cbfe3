#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include "fit/fit.h"
#include "liberty/liberty.h"
#include "report/histograms.h"
#include "run/run.h"

namespace eracm::report {

namespace {

namespace fs = std::filesystem;

// Histogram tables and plots fold every error beyond this into one row or bar a side, so that one entry of a
// delay near zero does not squeeze the rest of a plot into a single bar.
constexpr double table_span_percent = 10;

std::string percent(double value, bool with_sign = false) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(2) << (with_sign && value >= 0 ? "+" : "") << value << " %";
  return text.str();
}

std::string plain(double value, int digits = 4) {
  std::ostringstream text;
  text.precision(digits);
  text << value;
  return text.str();
}

std::string fixed(double value, int decimals) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(decimals) << value;
  return text.str();
}

std::string code(const std::string& text) { return "`" + text + "`"; }

std::string group_name(kit::Flavour flavour, Kind kind) { return kit::suffix(flavour) + " " + kind_name(kind); }

std::string plot_name(const std::string& prefix, kit::Flavour flavour, Kind kind) {
  return prefix + "_" + kit::suffix(flavour) + "_" + kind_name(kind);
}

std::string where(const GridEntry& entry) {
  return entry.cell + " " + entry.table + " " + entry.arc() + ", slew " + fixed(entry.slew, 2) + " ps, load " +
         fixed(entry.load, 3) + " fF";
}

std::string where(const KitEntry& entry) {
  return entry.cell + " " + entry.arc + " " + entry.table + " at index " + entry.index + " (line " +
         std::to_string(entry.line) + ")";
}

// HISTOGRAM TABLE
std::string bin_label(long bin, double width) {
  return plain(bin * width) + " to " + plain((bin + 1) * width);
}

void histogram_table(std::ostringstream& out, const std::vector<std::pair<std::string, const Histogram*>>& columns) {
  const double width = columns.front().second->width;
  long least = columns.front().second->first(), greatest = columns.front().second->last();
  for (const auto& [name, histogram] : columns) {
    least = std::min(least, histogram->first());
    greatest = std::max(greatest, histogram->last());
  }
  const long low = bin_of(-table_span_percent, width);
  const long high = bin_of(table_span_percent, width) - 1;

  out << "| Error (%) |";
  for (const auto& column : columns) out << " " << column.first << " |";
  out << "\n| --- |";
  for (std::size_t i = 0; i < columns.size(); ++i) out << " ---: |";
  out << "\n";

  auto row = [&](const std::string& label, long from, long to) {
    out << "| " << label << " |";
    for (const auto& column : columns) {
      std::size_t count = 0;
      const auto& counts = column.second->counts;
      for (auto at = counts.lower_bound(from); at != counts.end() && at->first <= to; ++at) count += at->second;
      out << " " << count << " |";
    }
    out << "\n";
  };
  if (least < low) row("below " + plain(low * width), least, low - 1);
  for (long bin = std::max(least, low); bin <= std::min(greatest, high); ++bin) row(bin_label(bin, width), bin, bin);
  if (greatest > high) row(plain((high + 1) * width) + " and above", high + 1, greatest);
}

// PLOTS
// The bin that a plot draws a bin in: the bins past the span go to one bar just outside it on each side.
long plotted_bin(long bin, double width) {
  const long low = bin_of(-table_span_percent, width);
  const long high = bin_of(table_span_percent, width) - 1;
  return std::clamp(bin, low - 1, high + 1);
}

std::string histogram_data(const Histogram& histogram) {
  std::map<long, std::size_t> folded;
  for (const auto& [bin, count] : histogram.counts) folded[plotted_bin(bin, histogram.width)] += count;
  std::ostringstream data;
  data << "# bin centre (percent), entries, of the bins that hold a value; the first and last bar past "
       << plain(table_span_percent) << " percent hold every entry beyond it\n";
  for (const auto& [bin, count] : folded) data << (bin + 0.5) * histogram.width << " " << count << "\n";
  return data.str();
}

std::string quoted(const std::string& text) {
  std::string result = "'";
  for (const char c : text) result += c == '\'' ? std::string("''") : std::string(1, c);
  return result + "'";
}

std::string script_head(const std::string& name, const std::string& title, const std::string& size = "900,560") {
  std::ostringstream script;
  script << "set terminal pngcairo size " << size << " noenhanced\n"
         << "set output " << quoted(name + ".png") << "\n"
         << "set title " << quoted(title) << "\n";
  return script.str();
}

// Both axes are set, so a single bin draws without gnuplot's warning of an empty range.
std::string range(const Histogram& first, const Histogram& second) {
  const double width = first.width;
  const long least = plotted_bin(std::min(first.first(), second.first()), width) - 1;
  const long greatest = plotted_bin(std::max(first.last(), second.last()), width) + 2;
  return "set xrange [" + plain(least * width, 8) + ":" + plain(greatest * width, 8) + "]\nset yrange [0:*]\n";
}

Plot histogram_plot(const std::string& name, const std::string& title, const Histogram& histogram) {
  Plot plot;
  plot.name = name;
  plot.title = title;
  plot.data = histogram_data(histogram);
  std::ostringstream script;
  script << script_head(name, title) << "set xlabel 'relative error (percent), bins " << plain(histogram.width)
         << " wide, the outer bars beyond " << plain(table_span_percent) << " percent'\n"
         << "set ylabel 'entries'\n"
         << range(histogram, histogram) << "set grid ytics\n"
         << "set style fill solid 0.6 border -1\n"
         << "set boxwidth " << plain(histogram.width) << "\n"
         << "plot " << quoted(name + ".dat") << " using 1:2 with boxes notitle\n";
  plot.script = script.str();
  return plot;
}

Plot card_plot(const CardSection& card, const std::string& corner) {
  Plot plot;
  plot.name = "fit_" + card.card;
  plot.title = card.card + " at " + corner + ": model against BSIM-CMG, " + card.parameter_file;
  plot.data = histogram_data(card.iv_fit) + "\n\n" + histogram_data(card.iv_held_back) + "\n\n" + histogram_data(card.cv);
  const std::string data = quoted(plot.name + ".dat");
  std::ostringstream script;
  script << script_head(plot.name, plot.title, "1200,520") << "unset title\n"
         << "set multiplot layout 1,2 title " << quoted(plot.title) << "\n"
         << "set grid ytics\n"
         << "set ylabel 'points'\n"
         << "set xlabel 'I-V relative error (percent)'\n"
         << "set style fill transparent solid 0.45 border -1\n"
         << "set boxwidth " << plain(card.iv_fit.width) << "\n"
         << range(card.iv_fit, card.iv_held_back) << "plot " << data
         << " index 1 using 1:2 with boxes title 'held-back points', " << data
         << " index 0 using 1:2 with boxes title 'fit points'\n"
         << "set xlabel 'C-V relative error (percent), cgg cgs cgd'\n"
         << "set style fill solid 0.6 border -1\n"
         << "set boxwidth " << plain(card.cv.width) << "\n"
         << range(card.cv, card.cv) << "plot " << data << " index 2 using 1:2 with boxes notitle\n"
         << "unset multiplot\n";
  plot.script = script.str();
  return plot;
}

Plot departure_plot(const std::vector<DepartureCurve>& curves, const std::string& corner) {
  Plot plot;
  plot.name = "departure";
  plot.title = "I_F/(phi_t g_ms) over (1 + sqrt(1 + i_f))/2 at " + corner + ", BSIM-CMG V_S sweep at V_G = " +
               plain(curves.front().gate) + " V";
  std::ostringstream data;
  for (std::size_t c = 0; c < curves.size(); ++c) {
    if (c) data << "\n\n";
    data << "# " << curves[c].card << ": i_f, measured over universal\n";
    for (const auto& point : curves[c].curve) data << point.level << " " << point.ratio << "\n";
  }
  plot.data = data.str();

  const std::string file = quoted(plot.name + ".dat");
  std::ostringstream script;
  script << script_head(plot.name, plot.title) << "set logscale x\n"
         << "set xlabel 'i_f = I_D/I_S'\n"
         << "set ylabel 'measured over universal'\n"
         << "set yrange [0:*]\n"
         << "set grid\n"
         << "set key top left\n"
         << "plot ";
  for (std::size_t c = 0; c < curves.size(); ++c) {
    script << file << " index " << c << " using 1:2 with linespoints title " << quoted(curves[c].card) << ", ";
  }
  script << "1 with lines dashtype 2 title 'universal curve'\n";
  plot.script = script.str();
  return plot;
}

std::string read_whole(const fs::path& file, const std::string& what) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw ReportError(file.string() + ": cannot read the " + what);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

}  // namespace

// CARDS
CardSection card_section(const CardErrors& errors, const std::string& parameter_file) {
  auto histogram = [&](const std::vector<PointError>& points, const std::string& what) {
    std::vector<double> percents;
    for (const auto& point : points) percents.push_back(100 * point.error);
    return histogram_of(percents, bin_percent, errors.card + " " + what);
  };
  CardSection section;
  section.card = errors.card;
  section.parameter_file = parameter_file;
  section.errors = errors;
  section.iv_fit = histogram(errors.iv_fit, "I-V fit points");
  section.iv_held_back = histogram(errors.iv_held_back, "I-V held-back points");
  section.cv = histogram(errors.cv, "C-V points");
  return section;
}

// PLOTS
std::vector<Plot> plan_plots(const CornerReport& data) {
  const std::string corner = data.corner.name;
  std::vector<Plot> plots;
  for (const auto& group : data.grid.groups) {
    plots.push_back(histogram_plot(plot_name("grid", group.flavour, group.kind),
                                   group_name(group.flavour, group.kind) + " at " + corner + ": " + data.liberty +
                                       " against BSIM-CMG, " + std::to_string(group.histogram.entries) + " entries",
                                   group.histogram));
  }
  for (const auto& group : data.kit.groups) {
    plots.push_back(histogram_plot(plot_name("kit", group.flavour, group.kind),
                                   group_name(group.flavour, group.kind) + " at " + corner +
                                       ": own against kit tables, " + std::to_string(group.histogram.entries) +
                                       " entries",
                                   group.histogram));
  }
  for (const auto& card : data.cards) plots.push_back(card_plot(card, corner));
  if (!data.departures.empty()) plots.push_back(departure_plot(data.departures, corner));
  return plots;
}

void draw_plots(const std::vector<Plot>& plots, const fs::path& folder, const std::string& gnuplot) {
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) throw ReportError(folder.string() + ": cannot create the plot folder");
  for (const auto& plot : plots) {
    const fs::path png = folder / (plot.name + ".png");
    const fs::path messages = folder / (plot.name + ".log");
    fs::remove(png, error);
    for (const auto& [extension, text] : {std::pair{".dat", &plot.data}, std::pair{".gp", &plot.script}}) {
      std::ofstream stream(folder / (plot.name + extension), std::ios::binary);
      stream << *text;
      if (!stream.flush()) throw ReportError(plot.name + ": cannot write " + plot.name + extension + " in " + folder.string());
    }

    const std::string command = "cd " + quoted(folder.string()) + " && " + quoted(gnuplot) + " " +
                                quoted(plot.name + ".gp") + " > " + quoted(plot.name + ".log") + " 2>&1";
    const int status = std::system(command.c_str());
    const std::string output = fs::exists(messages) ? read_whole(messages, "gnuplot log") : "";
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
      const int code = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
      throw ReportError(plot.name + ": " + gnuplot + " " + (code == 127 ? "is not installed or did not start" : "failed") +
                        " (exit " + std::to_string(code) + ")" + (output.empty() ? "" : ": " + output));
    }
    if (!output.empty()) throw ReportError(plot.name + ": " + gnuplot + " wrote " + output);
    if (!fs::is_regular_file(png) || fs::file_size(png) == 0) {
      throw ReportError(plot.name + ": " + gnuplot + " left no " + png.filename().string());
    }
  }
}

// MARKDOWN
namespace {

std::string listed(const std::vector<std::string>& names) {
  std::string text;
  for (std::size_t at = 0; at < names.size(); ++at) {
    if (at) text += at + 1 == names.size() ? " and " : ", ";
    text += names[at];
  }
  return text;
}

std::string heading(const kit::Corner& corner) {
  return "Corner " + corner.name + ", " + plain(corner.nom_voltage) + " V, " + plain(corner.nom_temperature) + " C";
}

void summary_text(std::ostringstream& out, const ReportData& data) {
  out << "## Summary over corners\n\n";
  out << "The supply and temperature of each corner are the nom_voltage and nom_temperature of the kit's NLDM "
         "headers of its cells, which agree over every file read.\n\n";
  out << "| Corner | Supply | Temperature | Our files | Cells of the kit comparison | First kit header read |\n";
  out << "| --- | ---: | ---: | ---: | ---: | --- |\n";
  for (const auto& corner : data.corners) {
    out << "| " << corner.corner.name << " | " << plain(corner.corner.nom_voltage) << " V | "
        << plain(corner.corner.nom_temperature) << " C | " << corner.grid.files.size() << " | "
        << corner.kit.medians.cells.size() << " | " << corner.corner.header.filename().string() << " |\n";
  }
  out << "\n";

  // A cell that one corner has and another lacks changes what the figures pool.
  std::set<std::string> every_file;
  for (const auto& corner : data.corners) every_file.insert(corner.grid.files.begin(), corner.grid.files.end());
  bool uneven = false;
  for (const auto& corner : data.corners) {
    std::vector<std::string> lacking;
    for (const auto& file : every_file) {
      if (!std::binary_search(corner.grid.files.begin(), corner.grid.files.end(), file)) lacking.push_back(file);
    }
    if (!lacking.empty()) {
      out << "- " << corner.liberty << " lacks " << listed(lacking) << ", which another corner has.\n";
      uneven = true;
    }
  }
  if (uneven) out << "\n";

  out << "The full grid figures pool the delay and slew entries of a flavour against BSIM-CMG. The kit median pools "
         "the same kinds against the kit's tables, as the sign-off's median does. The worst corner of a row is the one "
         "whose figure has the greatest magnitude. Where corners share exactly that magnitude, each of them is "
         "named.\n\n";
  out << "| Flavour | Figure |";
  for (const auto& corner : data.corners) out << " " << corner.corner.name << " |";
  out << " Worst corner |\n| --- | --- |";
  for (std::size_t i = 0; i < data.corners.size(); ++i) out << " ---: |";
  out << " --- |\n";
  for (const auto& row : data.summary) {
    out << "| " << kit::suffix(row.flavour) << " | " << row.figure << " |";
    for (const auto& corner : data.corners) {
      const auto figure = std::find_if(row.figures.begin(), row.figures.end(),
                                       [&](const CornerFigure& each) { return each.corner == corner.corner.name; });
      out << " " << (figure == row.figures.end() ? "-" : percent(figure->value, row.figure == "full grid worst"))
          << " |";
    }
    out << " " << listed(row.worst) << " |\n";
  }
  out << "\n";
  for (const auto& row : data.summary) {
    for (const auto& name : row.absent) {
      const auto corner = std::find_if(data.corners.begin(), data.corners.end(),
                                       [&](const CornerReport& each) { return each.corner.name == name; });
      const std::string& source = row.figure == "kit median" ? corner->kit.source : corner->liberty;
      out << "- " << kit::suffix(row.flavour) << " " << row.figure << " at " << name << ": " << source
          << " holds no entry of the flavour, so the worst corner of the row is of the others.\n";
    }
  }
  if (std::any_of(data.summary.begin(), data.summary.end(), [](const SummaryRow& row) { return !row.absent.empty(); })) {
    out << "\n";
  }
}

void corner_text(std::ostringstream& out, const CornerReport& data) {
  const std::string corner = data.corner.name;
  out << "## " << heading(data.corner) << "\n\n";
  out << "The plots of this corner are in " << data.plots << ".\n\n";

  // FULL GRID
  const auto& grid = data.grid;
  out << "### Full grid against BSIM-CMG at " << corner << "\n\n";
  out << "Every entry of cell_rise, cell_fall, rise_transition and fall_transition of every timing group (the default "
         "arc and each `when` arc) of the "
      << grid.files.size() << " files in " << data.liberty << ", against the file of the same name in "
      << data.reference_liberty << ", where the same cell was run with the kit's BSIM-CMG cards at the same grid "
      << "points. Both sets hold the same arcs and indices, which the program checks file by file. Every file names "
      << "the card source of the corner and its nom_voltage and nom_temperature.\n\n";
  for (const auto& command : grid.commands) out << "- Our files: " << code(command) << "\n";
  for (const auto& command : grid.reference_commands) out << "- Reference files: " << code(command) << "\n";
  if (!grid.reference_only.empty()) {
    out << "- Not read, as no file of ours has the name:";
    for (const auto& name : grid.reference_only) out << " " << name;
    out << "\n";
  }
  out << "- Pin capacitances are not compared here.\n\n";

  out << "| Flavour | Kind | Cells | Entries | Median | Worst | Worst entry |\n";
  out << "| --- | --- | ---: | ---: | ---: | ---: | --- |\n";
  for (const auto& group : grid.groups) {
    out << "| " << kit::suffix(group.flavour) << " | " << kind_name(group.kind) << " | " << group.cells << " | "
        << group.histogram.entries << " | " << percent(group.histogram.median) << " | "
        << percent(group.histogram.worst, true) << " | " << where(group.worst) << ", ours "
        << fixed(group.worst.ours, 4) << " ps, BSIM-CMG " << fixed(group.worst.reference, 4) << " ps |\n";
  }
  out << "\n";

  std::vector<std::pair<std::string, const Histogram*>> columns;
  for (const auto& group : grid.groups) columns.push_back({group_name(group.flavour, group.kind), &group.histogram});
  histogram_table(out, columns);
  out << "\nPlots:";
  for (const auto& group : grid.groups) out << " " << plot_name("grid", group.flavour, group.kind) << ".png";
  out << "\n\n";

  out << "#### Each cell at " << corner << "\n\n";
  out << "| Cell | Entries | Delay median | Delay worst | Slew median | Slew worst |\n";
  out << "| --- | ---: | ---: | ---: | ---: | ---: |\n";
  auto median = [](const Histogram& histogram) { return histogram.entries ? percent(histogram.median) : "-"; };
  auto worst = [](const Histogram& histogram) { return histogram.entries ? percent(histogram.worst, true) : "-"; };
  for (const auto& cell : grid.cells) {
    out << "| " << cell.cell << " | " << cell.delay.entries + cell.slew.entries << " | " << median(cell.delay) << " | "
        << worst(cell.delay) << " | " << median(cell.slew) << " | " << worst(cell.slew) << " |\n";
  }
  out << "\n";

  out << "#### Entries outside 5 percent and 2 ps at " << corner << "\n\n";
  out << "An entry is named when it misses both limits of the bound \"5 percent or 2 ps\". ";
  if (grid.misses.empty()) {
    out << "None of the " << grid.entries.size() << " entries does.\n\n";
  } else {
    out << grid.misses.size() << " of the " << grid.entries.size() << " entries do.\n\n";
    out << "| Cell | Table | Arc | Slew (ps) | Load (fF) | Ours (ps) | BSIM-CMG (ps) | Error |\n";
    out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n";
    for (const auto& entry : grid.misses) {
      out << "| " << entry.cell << " | " << entry.table << " | " << entry.arc() << " | " << fixed(entry.slew, 4)
          << " | " << fixed(entry.load, 5) << " | " << fixed(entry.ours, 4) << " | " << fixed(entry.reference, 4)
          << " | " << percent(100 * entry.error, true) << " |\n";
    }
    out << "\n";
  }

  // KIT
  const auto& kit_comparison = data.kit;
  out << "### Every entry against the kit's tables at " << corner << "\n\n";
  out << "The sign-off's " << kit_comparison.source << ", read with the kit median's reader: own_ps against kit_ps of "
      << "every delay and slew entry the sign-off compared, " << kit_comparison.medians.entries << " entries of "
      << kit_comparison.medians.cells.size() << " cells. ";
  if (kit_comparison.medians.constraints) {
    out << "Its " << kit_comparison.medians.constraints << " constraint rows are not in these figures.";
  } else {
    out << "It holds no constraint row.";
  }
  out << "\n\n";
  out << "| Flavour | Kind | Cells | Entries | Median | Worst | Worst entry |\n";
  out << "| --- | --- | ---: | ---: | ---: | ---: | --- |\n";
  for (const auto& group : kit_comparison.groups) {
    out << "| " << kit::suffix(group.flavour) << " | " << kind_name(group.kind) << " | " << group.cells << " | "
        << group.histogram.entries << " | " << percent(group.histogram.median) << " | "
        << percent(group.histogram.worst, true) << " | " << where(group.worst) << ", own " << group.worst.own_ps
        << " ps, kit " << group.worst.kit_ps << " ps |\n";
  }
  out << "\nThe median over both kinds, as the kit median gates it:";
  for (const auto& flavour : kit_comparison.medians.flavours) {
    out << " " << kit::suffix(flavour.flavour) << " " << percent(100 * flavour.median) << ",";
  }
  out << " every entry " << percent(100 * kit_comparison.medians.overall) << ".\n\n";
  columns.clear();
  for (const auto& group : kit_comparison.groups) {
    columns.push_back({group_name(group.flavour, group.kind), &group.histogram});
  }
  histogram_table(out, columns);
  out << "\nPlots:";
  for (const auto& group : kit_comparison.groups) out << " " << plot_name("kit", group.flavour, group.kind) << ".png";
  out << "\n\n";

  // ARCS ITEMS
  const auto& arcs = data.arcs;
  out << "### The sign-off's own arcs items at " << corner << "\n\n";
  out << "The delay and slew items of corner " << corner << " of the arcs check in the sign-off's " << arcs.source
      << ", " << arcs.timed << " of its " << arcs.items << " items at the corner: the table's value (table_ps) "
      << "against the greatest time of the sign-off's own ngspice runs at the same point (ngspice_ps), which a default "
         "arc answers to.\n\n";
  out << "| Flavour | Kind | Items | Passed | Median | Worst | Worst item |\n";
  out << "| --- | --- | ---: | ---: | ---: | ---: | --- |\n";
  for (const auto& group : arcs.groups) {
    out << "| " << kit::suffix(group.flavour) << " | " << kind_name(group.kind) << " | " << group.histogram.entries
        << " | " << group.passed << " | " << percent(group.histogram.median) << " | "
        << percent(group.histogram.worst, true) << " | " << group.worst.name << ", table " << group.worst.table_ps
        << " ps, ngspice " << group.worst.ngspice_max_ps << " ps |\n";
  }
  out << "\n";

  // FITS
  out << "### I-V and C-V errors of each card's fit at " << corner << "\n\n";
  const std::string step = plain(1000 * data.iv_step, 6);
  out << "The model with the parameters of each card's file in " << data.models
      << " against the BSIM-CMG device runs of the fit (nfin = 1, l = 20 nm, " << data.card_file << " at "
      << plain(data.corner.nom_temperature) << " C, type-normalised voltages up to " << plain(data.corner.nom_voltage)
      << " V, " << data.simulator << "). The report ran the " << data.device_runs
      << " device decks through the job pool, " << data.simulations
      << " of them in ngspice and the rest from the cache, and read back the deck of every run to hold its card "
         "file and .temp to the corner's. An I-V error is I_D of the model over I_D of BSIM-CMG less 1 at every point "
         "above "
      << plain(fit::relative_floor * 1e9) << " nA of the " << step
      << " mV grid of the runs, source and drain exchanged included. The fit points lie on every other grid line in "
         "both voltages, and the held-back points are the rest. A C-V error is the same ratio for cgg, cgs and cgd on the "
      << plain(1000 * data.cv_step, 6) << " mV grid.\n\n";
  out << "| Card | Parameter file | I-V fit points, median / worst | Worst fit point | I-V held-back points, median "
         "/ worst | Worst held-back point | C-V, median / worst | Worst C-V point |\n";
  out << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
  for (const auto& card : data.cards) {
    auto figures = [](const Histogram& histogram) {
      return std::to_string(histogram.entries) + " points, " + percent(histogram.median) + " / " +
             percent(histogram.worst, true);
    };
    out << "| " << card.card << " | " << card.parameter_file << " | " << figures(card.iv_fit) << " | "
        << card.errors.iv_fit[card.iv_fit.worst_at].where << " | " << figures(card.iv_held_back) << " | "
        << card.errors.iv_held_back[card.iv_held_back.worst_at].where << " | " << figures(card.cv) << " | "
        << card.errors.cv[card.cv.worst_at].where << " |\n";
  }
  out << "\nPlots:";
  for (const auto& card : data.cards) out << " fit_" << card.card << ".png";
  out << "\n\n";

  // DEPARTURE
  out << "### Departure from the universal curve at " << corner << "\n\n";
  if (!data.departures.empty()) {
    out << "I_F/(phi_t g_ms) over (1 + sqrt(1 + i_f))/2 along the BSIM-CMG V_S sweep at V_D = V_G = "
        << plain(data.departures.front().gate)
        << " V, with i_f = I_D/I_S and the extracted I_S of each parameter file, interpolated between "
           "the 1 mV points of the sweep from i_f = 0.001 to 100, ten levels a decade. No level lies beyond the swept "
           "data. At i_f = 0.1, 1, 10 and 100 the program holds these figures to the extracted_departure rows of the "
           "parameter files, to 1e-9 relative, and they agree.\n\n";
    out << "| i_f |";
    for (const auto& curve : data.departures) out << " " << curve.card << " |";
    out << "\n| --- |";
    for (std::size_t i = 0; i < data.departures.size(); ++i) out << " ---: |";
    out << "\n| I_S (A) |";
    for (const auto& curve : data.departures) out << " " << plain(curve.is) << " |";
    out << "\n";
    for (std::size_t level = 0; level < table_levels().size(); ++level) {
      out << "| " << plain(table_levels()[level]) << " |";
      for (const auto& curve : data.departures) out << " " << plain(curve.table.at(level).ratio) << " |";
      out << "\n";
    }
    out << "\nPlot: departure.png\n\n";
  }
}

}  // namespace

std::string report_text(const ReportData& data, const std::vector<std::vector<Plot>>& plots) {
  if (data.corners.empty()) throw ReportError("a report of no corner");
  if (plots.size() != data.corners.size()) throw ReportError("the plots do not match the corners of the report");
  std::vector<std::string> names;
  for (const auto& corner : data.corners) names.push_back(corner.corner.name);

  std::ostringstream out;
  out << "Generated by " << code(data.command) << " for the corners " << listed(names)
      << " from, at each corner, our Liberty files, the BSIM-CMG reference Liberty files, the sign-off's comparison "
         "with the kit's tables and the parameter files that its section names, from the arcs items of the "
         "sign-off's "
      << data.signoff_report << ", and from ngspice runs of the BSIM-CMG cards. Do not edit.\n\n";

  out << "# Error histograms\n\n";
  out << "Every error is (ours - reference)/reference in percent, with the reference floored at 0.001 ps as the kit "
         "median takes it. A median is of the magnitudes. A worst is the entry of greatest magnitude, with its sign, "
         "the first in file order on a tie. Histogram bins are " << plain(bin_percent)
      << " percent wide, and the bin \"a to b\" holds a <= error < b, so an error exactly on an edge counts in the "
         "upper bin. The tables fold errors beyond " << plain(table_span_percent)
      << " percent into one row a side, and the plots into one bar a side. The plots are PNG files, one folder a "
         "corner, drawn with gnuplot and not committed.\n\n";

  summary_text(out, data);
  for (const auto& corner : data.corners) corner_text(out, corner);

  // NOT READ
  std::size_t drawn = 0;
  for (const auto& corner : plots) drawn += corner.size();
  out << "## Not read or not run\n\n";
  out << "- Of the sign-off's report, only the delay and slew items of its arcs check are read.\n";
  if (data.other_items) {
    out << "- " << data.other_items << " arcs items of corners outside this report are not read.\n";
  }
  out << "- Pin capacitances, and the constraint rows of the kit comparisons, are outside these figures.\n";
  out << "- The reference Liberty files were not run by this report. They are read as their first lines name in "
         "each corner's section.\n";
  out << "\n" << drawn << " plots were drawn.\n";
  return out.str();
}

// WRITE
void write_report(const ReportInputs& inputs, std::ostream& log) {
  ReportData data;
  data.command = inputs.command;
  data.signoff_report = inputs.signoff_report.generic_string();

  // INPUTS OF EVERY CORNER
  const auto names = parse_corners(inputs.corners);
  std::vector<CornerInputs> corners;
  for (const auto& name : names) {
    corners.push_back(corner_inputs(inputs, name));
    check_corner_inputs(corners.back());
  }
  const auto items = read_arcs_items(inputs.signoff_report);
  for (const auto& item : items) {
    if (std::find(names.begin(), names.end(), item.corner) == names.end()) ++data.other_items;
  }

  // TABLES
  const auto paths = kit::Paths::from_environment();
  for (const auto& input : corners) {
    CornerReport corner;
    corner.liberty = input.liberty.generic_string();
    corner.reference_liberty = input.reference_liberty.generic_string();
    corner.models = input.models.generic_string();
    corner.plots = input.plots.generic_string();

    // The supply and temperature of the kit's headers of the cells that our files hold.
    std::vector<std::string> cells;
    for (const auto& item : fs::directory_iterator(input.liberty)) {
      if (item.is_regular_file() && item.path().extension() == ".lib") cells.push_back(item.path().stem().string());
    }
    std::sort(cells.begin(), cells.end());
    if (cells.empty()) throw ReportError(input.liberty.string() + ": no .lib file of corner " + input.corner);
    corner.corner = kit::read_corner(paths, input.corner, cells);
    const fs::path card_file = paths.model_file(input.corner);
    corner.card_file = card_file.filename().string();

    LibraryCorner expected;
    expected.name = input.corner;
    expected.nom_voltage = corner.corner.nom_voltage;
    expected.nom_temperature = corner.corner.nom_temperature;
    expected.card_source = fit::card_library_name(input.corner);
    expected.reference_source = corner.card_file;
    corner.grid = compare_folders(input.liberty, input.reference_liberty, expected);
    log << "report: " << input.corner << ": " << corner.grid.entries.size() << " entries of "
        << corner.grid.files.size() << " files against " << corner.reference_liberty << ", "
        << corner.grid.misses.size() << " outside 5 percent and 2 ps\n";
    corner.kit = read_kit_comparison(input.kit_comparison);
    corner.kit.source = input.kit_comparison.generic_string();
    log << "report: " << input.corner << ": " << corner.kit.entries.size() << " entries of " << corner.kit.source
        << "\n";
    corner.arcs = compare_arcs(items, data.signoff_report, input.corner);
    data.corners.push_back(corner);
  }
  data.summary = summarise_corners(data.corners);

  // DEVICES
  std::vector<std::string> cards;
  for (const auto flavour : {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL}) {
    const auto pair = kit::fitted_cards(flavour);
    cards.push_back(pair.nmos);
    cards.push_back(pair.pmos);
  }
  for (std::size_t at = 0; at < corners.size(); ++at) {
    auto& corner = data.corners[at];
    const auto& input = corners[at];
    std::vector<fit::ParameterFile> parameters;
    std::vector<std::string> files;
    for (const auto& card : cards) {
      const fs::path file = input.models / fit::parameter_file_name(card);
      parameters.push_back(fit::read_whole_parameter_file(file));
      files.push_back(file.generic_string());
    }

    run::Pool pool(inputs.build, inputs.jobs);
    const auto measurements = fit::measure_cards(pool, paths, cards, corner.corner);
    const fs::path card_file = paths.model_file(input.corner);
    for (const auto& measurement : measurements) {
      for (const auto& run : measurement.runs) {
        const auto space = run.rfind(' ');
        const std::string deck = run.substr(0, space);
        const fs::path text = inputs.build / "cache" / run.substr(space + 1) / "deck.sp";
        check_device_deck(read_whole(text, "deck of the device run " + deck), deck, corner.corner, card_file);
      }
    }
    corner.device_runs = static_cast<int>(3 * cards.size());
    corner.simulations = pool.simulations();
    corner.simulator = measurements.front().simulator;
    std::vector<double> iv_gates, cv_gates;
    for (const auto& point : measurements.front().iv) iv_gates.push_back(point.vg);
    for (const auto& point : measurements.front().cv) cv_gates.push_back(point.vg);
    corner.iv_step = grid_step(iv_gates, "the I-V points of " + cards.front() + " at " + input.corner);
    corner.cv_step = grid_step(cv_gates, "the C-V points of " + cards.front() + " at " + input.corner);
    for (std::size_t c = 0; c < cards.size(); ++c) {
      corner.cards.push_back(card_section(card_errors(parameters[c].core, measurements[c]), files[c]));
      corner.departures.push_back(departure_curve(measurements[c], parameters[c].extracted));
      check_departures(corner.departures.back(), parameters[c].extracted, files[c]);
    }
    log << "report: " << input.corner << ": " << cards.size() << " cards, " << corner.simulations << " of "
        << corner.device_runs << " device decks run in ngspice, the rest from the cache\n";
  }

  // PLOTS AND TEXT
  std::vector<std::vector<Plot>> plots;
  for (std::size_t at = 0; at < corners.size(); ++at) {
    plots.push_back(plan_plots(data.corners[at]));
    draw_plots(plots.back(), corners[at].plots, inputs.gnuplot);
  }
  liberty::write_text(inputs.report, report_text(data, plots));
  std::size_t drawn = 0;
  for (const auto& corner : plots) drawn += corner.size();
  log << "report: wrote " << inputs.report.generic_string() << " and " << drawn << " plots in "
      << inputs.plots.generic_string() << ", one folder a corner\n";
}

}  // namespace eracm::report
