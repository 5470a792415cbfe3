#include "kit/detail.h"
#include "kit/kit.h"

#include <zlib.h>

#include <cctype>
#include <charconv>
#include <cmath>
#include <map>
#include <mutex>
#include <sstream>

namespace eracm::kit {

// READING
std::string read_text(const std::filesystem::path& path) {
  std::error_code status;
  if (!std::filesystem::is_regular_file(path, status)) throw KitError("cannot read " + path.string() + ": no such file");

  gzFile file = gzopen(path.c_str(), "rb");
  if (file == nullptr) throw KitError("cannot open " + path.string());
  gzbuffer(file, 1 << 17);

  std::string text;
  char buffer[1 << 16];
  while (true) {
    const int count = gzread(file, buffer, sizeof buffer);
    if (count < 0) {
      int code = 0;
      const std::string reason = gzerror(file, &code);
      gzclose(file);
      throw KitError("cannot read " + path.string() + ": " + reason);
    }
    if (count == 0) break;
    text.append(buffer, static_cast<std::size_t>(count));
  }

  // A truncated gzip stream ends without an error from gzread, but gzclose reports it
  const int closed = gzclose(file);
  if (closed != Z_OK) throw KitError("cannot read " + path.string() + ": stream is truncated or corrupt");
  return text;
}

namespace detail {

// TEXT
std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string upper(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::vector<std::string> split_words(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::shared_ptr<const std::string> cached_text(const std::filesystem::path& path) {
  static std::mutex mutex;
  static std::map<std::string, std::shared_ptr<const std::string>> texts;

  const std::string key = std::filesystem::absolute(path).lexically_normal().string();
  {
    std::lock_guard<std::mutex> lock(mutex);
    const auto found = texts.find(key);
    if (found != texts.end()) return found->second;
  }
  auto text = std::make_shared<const std::string>(read_text(path));
  std::lock_guard<std::mutex> lock(mutex);
  return texts.emplace(key, std::move(text)).first->second;
}

// NUMBERS
namespace {

// Length of the leading decimal number of text, or 0 when there is none
std::size_t number_length(const std::string& text) {
  std::size_t end = 0;
  if (end < text.size() && (text[end] == '+' || text[end] == '-')) ++end;
  bool digits = false;
  while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end, digits = true;
  if (end < text.size() && text[end] == '.') {
    ++end;
    while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end, digits = true;
  }
  if (!digits) return 0;
  if (end < text.size() && (text[end] == 'e' || text[end] == 'E')) {
    std::size_t exponent = end + 1;
    if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) ++exponent;
    const std::size_t exponent_digits = exponent;
    while (exponent < text.size() && std::isdigit(static_cast<unsigned char>(text[exponent]))) ++exponent;
    if (exponent == exponent_digits) return 0;
    end = exponent;
  }
  return end;
}

double leading_number(const std::string& text, std::size_t length, const std::string& context) {
  const std::size_t begin = (text[0] == '+') ? 1 : 0;
  double value = 0;
  const auto parsed = std::from_chars(text.data() + begin, text.data() + length, value);
  if (parsed.ec != std::errc() || parsed.ptr != text.data() + length || !std::isfinite(value)) {
    throw KitError(context + ": \"" + text + "\" is not a number");
  }
  return value;
}

}  // namespace

double plain_number(const std::string& text, const std::string& context) {
  const std::size_t length = number_length(text);
  if (length == 0 || length != text.size()) throw KitError(context + ": \"" + text + "\" is not a number");
  return leading_number(text, length, context);
}

double spice_number(const std::string& text, const std::string& context) {
  const std::size_t length = number_length(text);
  if (length == 0) throw KitError(context + ": \"" + text + "\" is not a number");
  const double mantissa = leading_number(text, length, context);

  const std::string suffix = lower(text.substr(length));
  double scale = 1;
  if (suffix.empty()) scale = 1;
  else if (suffix == "f") scale = 1e-15;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "n") scale = 1e-9;
  else if (suffix == "u") scale = 1e-6;
  else if (suffix == "m") scale = 1e-3;
  else if (suffix == "k") scale = 1e3;
  else if (suffix == "meg") scale = 1e6;
  else if (suffix == "g") scale = 1e9;
  else if (suffix == "t") scale = 1e12;
  else throw KitError(context + ": \"" + text + "\" has an unknown scale suffix");

  const double value = mantissa * scale;
  if (!std::isfinite(value)) throw KitError(context + ": \"" + text + "\" is not finite");
  return value;
}

}  // namespace detail
}  // namespace eracm::kit
