// harness.hpp -- the unit tests' small harness: run(name, f) prints PASS/FAIL name, expect and
// expect_throw check, slurp/write_tmp handle files.  main() prints "N passed, N failed".
#pragma once

#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <stdexcept>
#include <string>
#include <vector>

namespace upd_test {

inline std::string g_root, g_tmp;
inline int g_pass = 0, g_fail = 0;

inline void run(const std::string& name, const std::function<void()>& f) {
  try {
    f();
    ++g_pass;
    std::cout << "PASS " << name << std::endl;
  } catch (const std::exception& e) {
    ++g_fail;
    std::cout << "FAIL " << name << ": " << e.what() << std::endl;
  }
}
inline void expect(bool ok, const std::string& what) {
  if (!ok) throw std::runtime_error(what);
}
// f must throw an error whose message contains every needle.
inline void expect_throw(const std::function<void()>& f, const std::vector<std::string>& needles) {
  try {
    f();
  } catch (const std::exception& e) {
    std::string m = e.what();
    for (const std::string& n : needles)
      if (m.find(n) == std::string::npos) throw std::runtime_error("message '" + m + "' lacks '" + n + "'");
    return;
  }
  throw std::runtime_error("no error raised");
}
inline std::string slurp(const std::string& p) {
  std::ifstream in(p, std::ios::binary);
  return std::string(std::istreambuf_iterator<char>(in), {});
}
inline std::string write_tmp(const std::string& name, const std::string& text) {
  std::string p = g_tmp + "/" + name;
  std::ofstream(p) << text;
  return p;
}

}  // namespace upd_test
