#include "tech/kit.hpp"

#include <cstdlib>
#include <filesystem>
#include <stdexcept>

namespace upd {

std::string require_kit() {
  const char* e = std::getenv("PDK");
  std::string kit = (e && *e) ? e : "sky130A";
  if (kit != "sky130A") throw std::runtime_error("unknown kit '" + kit + "': Upduo supports sky130A (set PDK)");
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("kit '" + kit + "': PDK_ROOT is not set");
  std::error_code ec;
  if (!std::filesystem::is_directory(std::filesystem::path(root) / kit / "libs.tech", ec))
    throw std::runtime_error("kit '" + kit + "' not found under PDK_ROOT=" + root);
  return kit;
}

}  // namespace upd
