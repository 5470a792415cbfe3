#include "kit/detail.h"
#include "kit/kit.h"

#include <sstream>

namespace eracm::kit {

// LEF
double cell_area(const std::filesystem::path& lef, const std::string& cell) {
  const auto text = detail::cached_text(lef);
  const std::string file = lef.string();

  std::istringstream lines(*text);
  std::string line;
  bool inside = false;
  bool found = false;
  while (std::getline(lines, line)) {
    const auto comment = line.find('#');
    if (comment != std::string::npos) line.erase(comment);
    const auto words = detail::split_words(line);
    if (words.empty()) continue;

    if (!inside) {
      if (words.size() >= 2 && words[0] == "MACRO" && words[1] == cell) inside = found = true;
      continue;
    }
    if (words[0] == "END" && words.size() >= 2 && words[1] == cell) break;
    if (words[0] == "SIZE") {
      if (words.size() != 5 || words[2] != "BY" || words[4] != ";") {
        throw KitError(file + ": MACRO " + cell + " has a SIZE line that is not \"SIZE x BY y ;\"");
      }
      const double width = detail::plain_number(words[1], file + ": MACRO " + cell + " SIZE");
      const double height = detail::plain_number(words[3], file + ": MACRO " + cell + " SIZE");
      if (!(width > 0 && height > 0)) throw KitError(file + ": MACRO " + cell + " has a SIZE that is not positive");
      return width * height;
    }
  }
  if (!found) throw KitError(file + ": no MACRO " + cell);
  throw KitError(file + ": MACRO " + cell + " has no SIZE");
}

}  // namespace eracm::kit
