#include "paths/expression.h"

#include <algorithm>
#include <cctype>

namespace eracm::paths {

struct Expression::Node {
  enum class Kind { name, constant, negation, conjunction, exclusive, disjunction } kind = Kind::constant;
  std::string name;
  int level = 0;
  std::shared_ptr<const Node> left, right;
};

namespace {

using Node = Expression::Node;
using Pointer = std::shared_ptr<const Node>;

Pointer make(Node::Kind kind, Pointer left, Pointer right = nullptr) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

// RECURSIVE DESCENT
class Parser {
 public:
  Parser(const std::string& text, std::vector<std::string>& names) : text_(text), names_(names) {}

  Pointer whole() {
    Pointer root = disjunction();
    skip_space();
    if (at_ != text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return root;
  }

 private:
  [[noreturn]] void fail(const std::string& complaint) const {
    throw PathsError("function \"" + text_ + "\" at character " + std::to_string(at_ + 1) + ": " + complaint);
  }

  void skip_space() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  bool take(char c) {
    skip_space();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }

  bool starts_operand() {
    skip_space();
    if (at_ >= text_.size()) return false;
    const char c = text_[at_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  Pointer disjunction() {
    Pointer left = exclusive();
    while (take('|') || take('+')) left = make(Node::Kind::disjunction, left, exclusive());
    return left;
  }

  Pointer exclusive() {
    Pointer left = conjunction();
    while (take('^')) left = make(Node::Kind::exclusive, left, conjunction());
    return left;
  }

  // Two operands side by side are an AND, as Liberty allows.
  Pointer conjunction() {
    Pointer left = unary();
    while (true) {
      if (take('&') || take('*')) {
        left = make(Node::Kind::conjunction, left, unary());
      } else if (starts_operand()) {
        left = make(Node::Kind::conjunction, left, unary());
      } else {
        return left;
      }
    }
  }

  Pointer unary() {
    if (take('!')) return make(Node::Kind::negation, unary());
    Pointer operand = primary();
    while (take('\'')) operand = make(Node::Kind::negation, operand);
    return operand;
  }

  Pointer primary() {
    skip_space();
    if (at_ >= text_.size()) fail("an operand is missing at the end");
    if (take('(')) {
      Pointer inner = disjunction();
      if (!take(')')) fail("a closing parenthesis is missing");
      return inner;
    }
    const std::size_t begin = at_;
    while (at_ < text_.size() &&
           (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_' || text_[at_] == '[' ||
            text_[at_] == ']')) {
      ++at_;
    }
    if (at_ == begin) fail("an operand is missing");
    const std::string word = text_.substr(begin, at_ - begin);
    auto node = std::make_shared<Node>();
    if (word == "0" || word == "1") {
      node->kind = Node::Kind::constant;
      node->level = word == "1";
      return node;
    }
    if (std::isdigit(static_cast<unsigned char>(word.front()))) fail("\"" + word + "\" is not a pin name");
    node->kind = Node::Kind::name;
    node->name = word;
    if (std::find(names_.begin(), names_.end(), word) == names_.end()) names_.push_back(word);
    return node;
  }

  const std::string& text_;
  std::vector<std::string>& names_;
  std::size_t at_ = 0;
};

int evaluate_node(const Node& node, const std::map<std::string, int>& levels, const std::string& text) {
  switch (node.kind) {
    case Node::Kind::constant:
      return node.level;
    case Node::Kind::name: {
      const auto found = levels.find(node.name);
      if (found == levels.end()) throw PathsError("function \"" + text + "\": no level for " + node.name);
      if (found->second != 0 && found->second != 1) {
        throw PathsError("function \"" + text + "\": " + node.name + " is neither 0 nor 1");
      }
      return found->second;
    }
    case Node::Kind::negation:
      return 1 - evaluate_node(*node.left, levels, text);
    case Node::Kind::conjunction:
      return evaluate_node(*node.left, levels, text) & evaluate_node(*node.right, levels, text);
    case Node::Kind::exclusive:
      return evaluate_node(*node.left, levels, text) ^ evaluate_node(*node.right, levels, text);
    case Node::Kind::disjunction:
      return evaluate_node(*node.left, levels, text) | evaluate_node(*node.right, levels, text);
  }
  throw PathsError("function \"" + text + "\": unknown node");
}

}  // namespace

Expression Expression::parse(const std::string& text) {
  Expression expression;
  expression.text_ = text;
  bool blank = std::all_of(text.begin(), text.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); });
  if (blank) throw PathsError("function \"" + text + "\" is empty");
  Parser parser(expression.text_, expression.names_);
  expression.root_ = parser.whole();
  return expression;
}

int Expression::evaluate(const std::map<std::string, int>& levels) const {
  if (!root_) throw PathsError("an expression that was never parsed");
  return evaluate_node(*root_, levels, text_);
}

}  // namespace eracm::paths
