#include "tech/table_reader.hpp"

#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace upd {

std::vector<TableRow> read_table(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::vector<TableRow> rows;
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    std::string text = raw.substr(0, raw.find('#'));
    std::istringstream ss(text);
    TableRow row;
    row.file = path;
    row.line = n;
    for (std::string f; ss >> f;) row.fields.push_back(f);
    if (row.fields.empty()) continue;
    row.text = text;
    while (!row.text.empty() && isspace(static_cast<unsigned char>(row.text.back()))) row.text.pop_back();
    rows.push_back(row);
  }
  return rows;
}

bool is_uint(const std::string& s) {
  return !s.empty() && s.find_first_not_of("0123456789") == std::string::npos;
}

bool parse_number(const std::string& s, double& out) {
  static const std::regex re("^-?[0-9]+(\\.[0-9]+)?$");
  if (!std::regex_match(s, re)) return false;
  out = std::stod(s);
  return true;
}

}  // namespace upd
