#include "liberty/reader.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>

namespace eracm::liberty {

namespace {

[[noreturn]] void fail(const std::string& source, std::size_t line, const std::string& complaint) {
  throw ReaderError(source + (line ? ":" + std::to_string(line) : "") + ": " + complaint);
}

// TOKENS
enum class Kind { word, text, symbol, end };

struct Token {
  Kind kind = Kind::end;
  std::string value;
  std::size_t line = 0;
  std::size_t begin = 0;  // the token's first character in the text
  std::size_t end = 0;    // one past its last
};

bool is_symbol(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }
bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v'; }

struct Lexed {
  std::vector<Token> tokens;
  std::string first_comment;
};

// A backslash at the end of a line joins it to the next, as in the values rows of our writer.
Lexed lex(const std::string& text, const std::string& source) {
  Lexed lexed;
  std::size_t line = 1;
  std::size_t at = 0;
  bool seen_token = false;
  while (at < text.size()) {
    const char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
      continue;
    }
    if (is_space(c)) {
      ++at;
      continue;
    }

    // COMMENTS
    if (c == '/' && at + 1 < text.size() && text[at + 1] == '*') {
      const std::size_t opened = line;
      const std::size_t close = text.find("*/", at + 2);
      if (close == std::string::npos) fail(source, opened, "comment is never closed");
      const std::string body = text.substr(at + 2, close - at - 2);
      for (char inner : body) line += inner == '\n';
      if (!seen_token && lexed.first_comment.empty()) lexed.first_comment = body;
      at = close + 2;
      continue;
    }

    // CONTINUATION
    if (c == '\\') {
      std::size_t next = at + 1;
      while (next < text.size() && (text[next] == ' ' || text[next] == '\t' || text[next] == '\r')) ++next;
      if (next < text.size() && text[next] != '\n') fail(source, line, "backslash inside a line");
      at = next;
      continue;
    }

    seen_token = true;
    if (c == '"') {
      const std::size_t close = text.find_first_of("\"\n", at + 1);
      if (close == std::string::npos || text[close] != '"') fail(source, line, "quote is never closed on its line");
      lexed.tokens.push_back({Kind::text, text.substr(at + 1, close - at - 1), line, at, close + 1});
      at = close + 1;
      continue;
    }
    if (is_symbol(c)) {
      lexed.tokens.push_back({Kind::symbol, std::string(1, c), line, at, at + 1});
      ++at;
      continue;
    }
    std::size_t end = at;
    while (end < text.size() && !is_space(text[end]) && !is_symbol(text[end]) && text[end] != '"' &&
           text[end] != '\\' && !(text[end] == '/' && end + 1 < text.size() && text[end + 1] == '*')) {
      ++end;
    }
    lexed.tokens.push_back({Kind::word, text.substr(at, end - at), line, at, end});
    at = end;
  }
  lexed.tokens.push_back({Kind::end, "", line, text.size(), text.size()});
  return lexed;
}

// STATEMENTS
struct Argument {
  std::string value;
  std::size_t line = 0;
};

struct Statement {
  std::string name;
  std::size_t line = 0;
  std::size_t begin = 0;  // the span of the statement in the text, from its name to its closing ';' or '}'
  std::size_t end = 0;
  bool group = false;
  bool simple = false;             // name : value ;
  std::vector<Argument> arguments;  // the value of a simple attribute, or the list in parentheses
  std::vector<Statement> children;
};

class Parser {
 public:
  Parser(const std::vector<Token>& tokens, const std::string& source) : tokens_(tokens), source_(source) {}

  std::vector<Statement> statements(const Statement* parent) {
    std::vector<Statement> found;
    while (true) {
      const Token& token = peek();
      if (token.kind == Kind::end) {
        if (parent) {
          fail(source_, parent->line, "group " + parent->name + " opened here is never closed (unbalanced brace)");
        }
        return found;
      }
      if (token.kind == Kind::symbol && token.value == "}") {
        if (!parent) fail(source_, token.line, "closing brace without an open group (unbalanced brace)");
        ++at_;
        return found;
      }
      found.push_back(statement());
    }
  }

 private:
  const Token& peek() const { return tokens_[at_]; }
  const Token& take() { return tokens_[at_ < tokens_.size() - 1 ? at_++ : at_]; }

  bool take_symbol(const std::string& symbol) {
    if (peek().kind == Kind::symbol && peek().value == symbol) {
      ++at_;
      return true;
    }
    return false;
  }

  void expect_symbol(const std::string& symbol, const std::string& after) {
    const Token& token = peek();
    if (!take_symbol(symbol)) {
      fail(source_, token.line, "expected '" + symbol + "' after " + after + ", found " + describe(token));
    }
  }

  static std::string describe(const Token& token) {
    if (token.kind == Kind::end) return "the end of the file";
    if (token.kind == Kind::text) return "\"" + token.value + "\"";
    return "'" + token.value + "'";
  }

  Statement statement() {
    const Token& name = take();
    if (name.kind != Kind::word) fail(source_, name.line, "expected a name, found " + describe(name));
    Statement result;
    result.name = name.value;
    result.line = name.line;
    result.begin = name.begin;

    if (take_symbol(":")) {
      const Token& value = take();
      if (value.kind != Kind::word && value.kind != Kind::text) {
        fail(source_, value.line, "attribute " + result.name + " has no value");
      }
      result.simple = true;
      result.arguments.push_back({value.value, value.line});
      expect_symbol(";", "the value of " + result.name);
      result.end = tokens_[at_ - 1].end;
      return result;
    }

    expect_symbol("(", result.name);
    if (!take_symbol(")")) {
      while (true) {
        const Token& argument = take();
        if (argument.kind != Kind::word && argument.kind != Kind::text) {
          fail(source_, argument.line, "garbled argument list of " + result.name + " at " + describe(argument));
        }
        result.arguments.push_back({argument.value, argument.line});
        if (take_symbol(")")) break;
        expect_symbol(",", "an argument of " + result.name);
      }
    }
    if (take_symbol("{")) {
      result.group = true;
      result.children = statements(&result);
      result.end = tokens_[at_ - 1].end;
      return result;
    }
    expect_symbol(";", "the arguments of " + result.name);
    result.end = tokens_[at_ - 1].end;
    return result;
  }

  const std::vector<Token>& tokens_;
  const std::string& source_;
  std::size_t at_ = 0;
};

// NUMBERS
std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::vector<double> numbers(const Argument& argument, const std::string& what, const std::string& source) {
  std::vector<double> values;
  std::stringstream list(argument.value);
  std::string item;
  while (std::getline(list, item, ',')) {
    const std::string word = trim(item);
    if (word.empty()) fail(source, argument.line, what + " has an empty entry");
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value)) {
      fail(source, argument.line, what + ": '" + word + "' is not a finite number");
    }
    values.push_back(value);
  }
  if (values.empty() || trim(argument.value).back() == ',') fail(source, argument.line, what + " is empty or ends in a comma");
  return values;
}

const Argument& only_argument(const Statement& statement, const std::string& source) {
  if (statement.arguments.size() != 1) {
    fail(source, statement.line, statement.name + " needs one argument, not " + std::to_string(statement.arguments.size()));
  }
  return statement.arguments.front();
}

// GROUPS
std::vector<double> read_index(const Statement& statement, const std::string& table, const std::string& source) {
  const auto values = numbers(only_argument(statement, source), table + " " + statement.name, source);
  for (std::size_t i = 1; i < values.size(); ++i) {
    if (!(values[i] > values[i - 1])) fail(source, statement.line, table + " " + statement.name + " does not rise");
  }
  return values;
}

ReadTable read_table(const Statement& group, const std::string& source) {
  ReadTable table;
  table.name = group.name;
  table.line = group.line;
  const Statement* values = nullptr;
  bool has_1 = false, has_2 = false;
  for (const auto& child : group.children) {
    if (child.group || child.simple) fail(source, child.line, "unexpected " + child.name + " in table " + group.name);
    if (child.name == "index_1" && !has_1) {
      table.index_1 = read_index(child, group.name, source);
      has_1 = true;
    } else if (child.name == "index_2" && !has_2) {
      table.index_2 = read_index(child, group.name, source);
      has_2 = true;
    } else if (child.name == "values" && !values) {
      values = &child;
    } else {
      fail(source, child.line, "unexpected or repeated " + child.name + " in table " + group.name);
    }
  }
  if (!has_1) fail(source, group.line, "table " + group.name + " has no index_1");
  if (!has_2) fail(source, group.line, "table " + group.name + " has no index_2");
  if (!values) fail(source, group.line, "table " + group.name + " has no values");

  if (values->arguments.size() != table.index_1.size()) {
    fail(source, values->line, "table " + group.name + " has " + std::to_string(values->arguments.size()) +
                                   " rows where index_1 has " + std::to_string(table.index_1.size()));
  }
  for (const auto& argument : values->arguments) {
    table.values.push_back(numbers(argument, "a row of " + group.name, source));
    if (table.values.back().size() != table.index_2.size()) {
      fail(source, argument.line, "a row of " + group.name + " has " + std::to_string(table.values.back().size()) +
                                      " values where index_2 has " + std::to_string(table.index_2.size()));
    }
  }
  return table;
}

ReadArc read_arc(const Statement& group, const std::string& source) {
  ReadArc arc;
  arc.line = group.line;
  arc.timing_type = "combinational";
  std::set<std::string> attributes;
  std::vector<std::unique_ptr<ReadTable>> found(table_names().size());
  for (const auto& child : group.children) {
    if (child.simple) {
      if (!attributes.insert(child.name).second) fail(source, child.line, child.name + " is repeated in a timing group");
      const std::string& value = child.arguments.front().value;
      if (child.name == "related_pin") arc.related_pin = value;
      if (child.name == "timing_sense") arc.timing_sense = value;
      if (child.name == "timing_type") arc.timing_type = value;
      if (child.name == "when") arc.when = value;
      continue;
    }
    if (!child.group) fail(source, child.line, "unexpected " + child.name + " in a timing group");
    std::size_t slot = 0;
    while (slot < table_names().size() && table_names()[slot] != child.name) ++slot;
    if (slot == table_names().size()) fail(source, child.line, "unknown group " + child.name + " in a timing group");
    if (found[slot]) fail(source, child.line, "table " + child.name + " is repeated in a timing group");
    found[slot] = std::make_unique<ReadTable>(read_table(child, source));
  }
  if (arc.related_pin.empty()) fail(source, group.line, "timing group without related_pin");
  for (std::size_t slot = 0; slot < found.size(); ++slot) {
    if (!found[slot]) fail(source, group.line, "timing group of pin " + arc.related_pin + " has no " + table_names()[slot]);
    arc.tables.push_back(std::move(*found[slot]));
  }
  return arc;
}

double single_number(const Statement& statement, const std::string& what, const std::string& source) {
  const auto values = numbers(statement.arguments.front(), what, source);
  if (values.size() != 1) {
    fail(source, statement.line, what + " holds " + std::to_string(values.size()) + " numbers, not one");
  }
  return values.front();
}

ReadPin read_pin(const Statement& group, const std::string& source) {
  ReadPin pin;
  pin.name = only_argument(group, source).value;
  std::set<std::string> attributes;
  for (const auto& child : group.children) {
    if (child.group && child.name == "timing") pin.arcs.push_back(read_arc(child, source));
    if (!child.simple) continue;
    const std::string what = "pin " + pin.name + " " + child.name;
    const std::string& value = child.arguments.front().value;
    if (child.name == "direction" || child.name == "function" || child.name == "capacitance" ||
        child.name == "rise_capacitance" || child.name == "fall_capacitance") {
      if (!attributes.insert(child.name).second) fail(source, child.line, what + " is repeated");
    }
    if (child.name == "direction") pin.direction = value;
    if (child.name == "function") pin.function = value;
    if (child.name == "capacitance") pin.capacitance = single_number(child, what, source);
    if (child.name == "rise_capacitance") pin.rise_capacitance = single_number(child, what, source);
    if (child.name == "fall_capacitance") pin.fall_capacitance = single_number(child, what, source);
  }
  return pin;
}

ReadCell read_cell(const Statement& group, const std::string& source) {
  ReadCell cell;
  cell.name = only_argument(group, source).value;
  cell.line = group.line;
  std::set<std::string> names;
  for (const auto& child : group.children) {
    if (!child.group || child.name != "pin") continue;
    cell.pins.push_back(read_pin(child, source));
    if (!names.insert(cell.pins.back().name).second) fail(source, child.line, "pin " + cell.pins.back().name + " is repeated");
  }
  return cell;
}

// "Generated by `COMMAND`; do not edit.\n   Model cards A, B from FILE.\n   Pin capacitance: ..."
void read_comment(const std::string& comment, ReadLibrary& library) {
  const std::string generated = "Generated by `";
  const auto start = comment.find(generated);
  if (start != std::string::npos) {
    const auto end = comment.find('`', start + generated.size());
    if (end != std::string::npos) library.command = comment.substr(start + generated.size(), end - start - generated.size());
  }
  const std::string cards = "Model cards ";
  const auto first = comment.find(cards);
  if (first == std::string::npos) return;
  const auto from = comment.find(" from ", first);
  if (from == std::string::npos) return;
  library.cards = comment.substr(first + cards.size(), from - first - cards.size());
  const auto line_end = comment.find('\n', from);
  std::string file = trim(comment.substr(from + 6, line_end == std::string::npos ? std::string::npos : line_end - from - 6));
  if (!file.empty() && file.back() == '.') file.pop_back();
  library.card_source = file;
}

}  // namespace

const std::vector<std::string>& table_names() {
  static const std::vector<std::string> names = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  return names;
}

namespace {

Statement library_group(const std::vector<Statement>& top, const std::string& source) {
  if (top.empty()) fail(source, 0, "no library group");
  if (top.size() != 1 || !top.front().group || top.front().name != "library") {
    fail(source, top.size() == 1 ? top.front().line : top[1].line, "expected one library group and nothing else");
  }
  return top.front();
}

}  // namespace

LibraryOutline outline_library(const std::string& text, const std::string& source) {
  const Lexed lexed = lex(text, source);
  Parser parser(lexed.tokens, source);
  const Statement group = library_group(parser.statements(nullptr), source);
  LibraryOutline outline;
  outline.name = only_argument(group, source).value;
  for (const auto& child : group.children) {
    outline.statements.push_back({child.name, child.arguments.empty() ? "" : child.arguments.front().value,
                                  child.line, child.group, text.substr(child.begin, child.end - child.begin)});
  }
  return outline;
}

ReadLibrary parse_library(const std::string& text, const std::string& source) {
  const Lexed lexed = lex(text, source);
  Parser parser(lexed.tokens, source);
  const Statement group = library_group(parser.statements(nullptr), source);

  ReadLibrary library;
  library.source = source;
  library.name = only_argument(group, source).value;
  read_comment(lexed.first_comment, library);
  std::set<std::string> names;
  for (const auto& child : group.children) {
    if (!child.group || child.name != "cell") continue;
    library.cells.push_back(read_cell(child, source));
    if (!names.insert(library.cells.back().name).second) {
      fail(source, child.line, "cell " + library.cells.back().name + " is repeated");
    }
  }
  if (library.cells.empty()) fail(source, group.line, "library " + library.name + " has no cell");
  return library;
}

ReadLibrary read_library(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) fail(file.string(), 0, "cannot read the Liberty file");
  std::ostringstream text;
  text << stream.rdbuf();
  if (stream.bad()) fail(file.string(), 0, "read failed");
  return parse_library(text.str(), file.string());
}

}  // namespace eracm::liberty
