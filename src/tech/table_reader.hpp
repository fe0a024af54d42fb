// table_reader.hpp -- whitespace tables with '#' comments, shared by the rule table and the
// template spec.
#pragma once

#include <string>
#include <vector>

namespace upd {

struct TableRow {
  std::string file;
  int line = 0;
  std::string text;                 // the row without its comment
  std::vector<std::string> fields;  // never empty
  std::string where() const { return file + ":" + std::to_string(line); }
};

// Contract: throws std::runtime_error "cannot read F" when the file cannot be opened.
std::vector<TableRow> read_table(const std::string& path);
bool is_uint(const std::string& s);
// Plain decimal number (optional sign, digits, optional fraction); false for anything else.
bool parse_number(const std::string& s, double& out);

}  // namespace upd
