#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace eracm::paths {

// Every failure names the design, path, file or expression that it could not use.
struct PathsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// LIBERTY FUNCTIONS
// The Boolean expression of a Liberty `function` attribute: names, !, ', &, *, juxtaposition as AND, |, +, ^,
// parentheses and the constants 0 and 1. Precedence from high to low: ! and ', then AND, then ^, then |.
class Expression {
 public:
  static Expression parse(const std::string& text);

  // The level of the expression with every name set in levels; a name without a level throws.
  int evaluate(const std::map<std::string, int>& levels) const;
  const std::vector<std::string>& names() const { return names_; }  // in order of first appearance
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_;
  std::vector<std::string> names_;
  std::shared_ptr<const Node> root_;
};

}  // namespace eracm::paths
