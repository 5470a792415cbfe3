#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace eracm::kit {

// Every reader throws KitError with the file, cell or entry that it could not find or read.
struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// KITS
// eracm fits the ASAP7 BSIM-CMG cards of three flavours at corners tt, ff and ss, and the SG13G2 low-voltage core
// devices (PSP 103) at the kit's typical corner typ.
enum class Kit { asap7, sg13g2 };

std::string kit_name(Kit kit);            // asap7, sg13g2
Kit parse_kit(const std::string& text);   // an unknown name is an error
std::string device_model(Kit kit);        // BSIM-CMG, PSP 103
std::string device_model_tag(Kit kit);    // bsimcmg, psp: the column names of the gm/I_D tables
// The cards that eracm fits, n-type before p-type: nmos_rvt, pmos_rvt, ... or sg13_lv_nmos, sg13_lv_pmos.
const std::vector<std::string>& device_cards(Kit kit);
Kit kit_of_card(const std::string& card);  // a card of neither kit is an error
// The cards of the gm/I_D tables: every ASAP7 card, and each SG13G2 device's card at its test device's length.
std::vector<std::string> table_cards(Kit kit);

// SG13G2 CARDS PER LENGTH
// Each device has one card per length that the kit's seven cells use. The card at the length of the device's test
// device keeps the device's name (sg13_lv_nmos, 130 nm), and a card for another length adds _l and the length in
// nanometres (sg13_lv_nmos_l150). kit_device gives the kit's subcircuit of a card, and card_length the length of
// a card for another length.
std::string kit_device(const std::string& card);
std::optional<double> card_length(const std::string& card);  // m


// FLAVOURS
enum class Flavour { R, L, SL };

std::string suffix(Flavour flavour);              // "R", "L", "SL"
std::string threshold_tag(Flavour flavour);       // "RVT", "LVT", "SLVT" as in the NLDM file names
Flavour flavour_of_cell(const std::string& cell); // from the _ASAP7_75t_<suffix> ending
Flavour parse_flavour(const std::string& text);   // "R", "L" or "SL"

struct CardPair {
  std::string nmos;  // BSIM-CMG card name in 7nm_TT.pm, e.g. nmos_rvt
  std::string pmos;
};
CardPair kit_cards(Flavour flavour);  // the cards that the flavour's netlists name

// FLAVOUR MAP
// The kit cards whose fitted eracm cards stand in for a flavour's devices. Each flavour has its own.
CardPair fitted_cards(Flavour flavour);

// The eracm card that stands in for a kit card of either kit: eracm_nmos_rvt for nmos_rvt.
std::string eracm_card(const std::string& kit_card);

// PATHS
struct Paths {
  std::filesystem::path pdk_root;   // $PDK_ROOT
  std::filesystem::path flow_home;  // $FLOW_HOME

  static Paths from_environment();  // throws when either variable is unset or its asap7 folder is missing

  std::filesystem::path model_file(const std::string& corner) const;  // models/ngspice/7nm_TT.pm for "tt"
  std::filesystem::path bsimcmg_osdi() const;                          // models/osdi/bsimcmg.osdi
  std::filesystem::path netlist(Flavour flavour) const;                // netlist/asap7sc7p5t_28_R.sp
  std::filesystem::path lef(Flavour flavour) const;                    // lef/asap7sc7p5t_28_R_1x_220121a.lef
  // The NLDM file of this corner and flavour that holds `cell (NAME)`. Where several hold it, they must be equal
  // byte for byte, and the first by name is taken; none, or two that differ, is an error.
  std::filesystem::path nldm_for_cell(const std::string& cell, const std::string& corner) const;

  // SG13G2, under $PDK_ROOT/ihp-sg13g2
  std::filesystem::path sg13g2_models() const;     // libs.tech/ngspice/models/cornerMOSlv.lib
  std::filesystem::path psp_osdi() const;          // libs.tech/ngspice/osdi/psp103.osdi
  std::filesystem::path sg13g2_netlist() const;    // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
  // The standard cells' Liberty of a corner: sg13g2_stdcell_typ_1p20V_25C.lib for typ, the core supply.
  std::filesystem::path sg13g2_liberty(const std::string& corner) const;
};

// CORNERS
// A corner's supply and temperature come from the kit's Liberty headers, never from a typed-in figure.
struct Corner {
  std::string name;              // tt, ff or ss; typ
  double nom_voltage = 0;        // V
  double nom_temperature = 0;    // C
  std::filesystem::path header;  // the first NLDM file read
  Kit kit = Kit::asap7;
};

const std::vector<std::string>& corner_names();     // tt, ff, ss
std::string corner_name(const std::string& text);   // lower case; an unknown name is an error
const std::vector<std::string>& corner_names(Kit kit);
std::string corner_name(Kit kit, const std::string& text);
// The folder of a corner under models/ and reports/: tt for ASAP7, sg13g2/typ for SG13G2.
std::string corner_folder(const Corner& corner);
// The nominal voltage and temperature of the headers of every NLDM file of the corner that holds one of the cells.
// Files that disagree, a header without nom_voltage or nom_temperature, or a corner that no file holds are errors.
Corner read_corner(const Paths& paths, const std::string& name, const std::vector<std::string>& cells);
// The same over the INVx1 cells of the three flavours, for the decks of a card rather than a cell.
Corner read_corner(const Paths& paths, const std::string& name);
// SG13G2's corner from the header of its standard cells' Liberty.
Corner read_corner(const Paths& paths, Kit kit, const std::string& name);
// The corner that the sign-off gives a bench in SIGNOFF_CORNER, whose SIGNOFF_VDD and SIGNOFF_TEMP must agree with the
// kit's header within 1e-6 V and C. A variable that is unset or garbled, or an unknown corner, is an error.
Corner signoff_corner(const Paths& paths, Kit kit = Kit::asap7);

// LIBERTY HEADER
// Units stay as the kit writes them ("1ps", "1,ff"); numbers are plain doubles in those units.
struct Header {
  std::string library_name;
  std::string time_unit;
  std::string capacitive_load_unit;  // "1,ff"
  std::string voltage_unit;
  std::string current_unit;
  std::string leakage_power_unit;
  std::string pulling_resistance_unit;
  double nom_voltage = 0;
  double nom_temperature = 0;
  double nom_process = 0;
  double slew_lower_rise = 0;
  double slew_lower_fall = 0;
  double slew_upper_rise = 0;
  double slew_upper_fall = 0;
  double input_threshold_rise = 0;
  double input_threshold_fall = 0;
  double output_threshold_rise = 0;
  double output_threshold_fall = 0;
  double slew_derate = 0;
  std::map<std::string, double> voltage_map;  // VDD 0.7, VSS 0, ...
  std::string operating_conditions;           // PVT_0P7V_25C
  double seconds_per_time_unit = 0;           // 1e-12 for "1ps"
  double farads_per_load_unit = 0;            // 1e-15 for "1,ff"
};

// Reads plain or gzip text with zlib.
std::string read_text(const std::filesystem::path& path);
Header read_header(const std::filesystem::path& nldm);
// nom_voltage and nom_temperature alone, for a kit whose cells are not characterised yet. A missing, repeated or
// garbled entry is an error.
struct Nominal {
  double voltage = 0;      // V
  double temperature = 0;  // C
};
Nominal read_nominal(const std::filesystem::path& liberty);

// The index_1 (input slew) and index_2 (load) of the cell's own cell_rise table, in library units.
// Only index values are read from the cell group, never a table of values.
struct Index {
  std::vector<double> slew;
  std::vector<double> load;
};
Index read_cell_index(const std::filesystem::path& nldm, const std::string& cell);

// LEF
double cell_area(const std::filesystem::path& lef, const std::string& cell);  // SIZE x times y, um2

// SPICE
struct Element {
  std::string name;                           // as written (M0, R12, C3, x_PM_...)
  std::vector<std::string> nodes;             // for M: drain gate source bulk
  std::string model;                          // device card or subcircuit name; empty for R and C
  std::string value;                          // R and C value text
  std::map<std::string, std::string> parameters;  // lower-case keys: l, w, nfin, ...
};

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Element> elements;
  std::vector<std::string> lines;  // the text between .subckt and .ends, continuation lines joined
};

class Netlist {
 public:
  static Netlist read(const std::filesystem::path& path);
  bool has(const std::string& name) const;                 // case-insensitive, as SPICE
  const Subcircuit& subcircuit(const std::string& name) const;  // throws naming the file and cell
  // The cell and every subcircuit under it, as .subckt text in the order of the file.
  std::string closure_text(const std::string& name) const;
  std::vector<std::string> names() const;
  const std::filesystem::path& path() const { return path_; }

 private:
  std::filesystem::path path_;
  std::vector<Subcircuit> subcircuits_;
  std::map<std::string, std::size_t> by_name_;  // lower-case name to place
};

// Device lines rewritten for ngspice's OSDI loader: N before the instance name, W dropped, l and nfin kept,
// and the card given by card_for(kit card). Every other line is left as it is.
std::string rewrite_devices(const std::string& subcircuit_text,
                            const std::map<std::string, std::string>& card_for);

// A flat view of a cell: every transistor with its nodes after each resistor is shorted and every
// subcircuit is expanded. Node names are the cell's ports where a port is reached.
struct Transistor {
  std::string name;
  std::string drain, gate, source, bulk;
  std::string card;   // kit card, e.g. nmos_rvt
  int polarity = 0;   // +1 n-type, -1 p-type, from the card's name
  double nfin = 0;
  double length = 0;  // m
};
std::vector<Transistor> flatten_shorted(const Netlist& netlist, const std::string& cell);

// The capacitors of the same view, on the same node names. A capacitor whose two ends fall on one node is kept.
struct Capacitor {
  std::string name;  // with the path of its instance, x_pm_.../c1
  std::string first, second;
  double farads = 0;
};

struct FlatView {
  std::vector<Transistor> transistors;
  std::vector<Capacitor> capacitors;
};
FlatView flatten_view(const Netlist& netlist, const std::string& cell);

// DEVICE UNDER TEST
// The instance of a card that the fit's and the gm/I_D decks place. ASAP7 cards are run at one fin and 20 nm.
// SG13G2 devices are run at one finger, with the length and the finger width (w/ng) that most of the kit's
// standard-cell instances of the device carry.
struct TestDevice {
  std::string card;
  Kit kit = Kit::asap7;
  double length = 0;   // m
  double width = 0;    // m, 0 on a fin device
  double nfin = 0;     // 0 on a planar device
  int instances = 0;   // netlist instances of the card that were read (SG13G2)
  int at_length = 0;   // of those, at this length
  int at_width = 0;    // of those, at this finger width
  // ad and pd of the most frequent single-finger line at this length and width, 0 where no such line gives them
  double drain_area = 0;       // m^2
  double drain_perimeter = 0;  // m
};
TestDevice test_device(const Paths& paths, const std::string& card);
// The same from a netlist's instances of the card, for tests: the most frequent length and finger width, the
// smaller on a tie. A netlist without the card is an error.
// With a length given, only the instances at that length count for the finger width.
TestDevice planar_device(const Netlist& netlist, const std::string& card,
                         std::optional<double> at_length = std::nullopt);

// The SG13G2 card of a device line of a cell by its l. A length with no card is an error naming the cell and the
// device line.
std::string planar_card(const Paths& paths, const std::string& device, double length, const std::string& cell,
                        const std::string& instance);

// nfin = 1, l = 20 nm or w = 740 nm, l = 130 nm, ng = 1, for reports.
std::string device_text(const TestDevice& device);

// How a deck loads and places the device, and reads its operating point. Expressions give the type-normalised
// derivatives of the drain current (g_ms = -dI_D/dV_S, g_mg, g_md) and the gate capacitances with overlap.
struct DeviceDeck {
  std::string models;                  // .include or .lib line
  std::string spiceinit;               // osdi line
  std::vector<std::filesystem::path> inputs;
  std::string instance;                // the device line, nodes d g s b
  std::string ids;                     // the model's own drain current
  std::string gms, gmg, gmd;
  std::string cgg, cgs, cgd;
};
DeviceDeck device_deck(const Paths& paths, const Corner& corner, const TestDevice& device);
// The operating-point vectors (@...[...]) that the expressions name, each once, in order, for a save line.
std::string saved_vectors(const std::vector<std::string>& expressions);

}  // namespace eracm::kit
