#include "tech/kit.hpp"

#include <cstdlib>
#include <stdexcept>

namespace upd {

std::string require_kit() {
  const char* e = std::getenv("PDK");
  std::string kit = (e && *e) ? e : "sky130A";
  if (kit != "sky130A") throw std::runtime_error("unknown kit '" + kit + "': Upduo supports sky130A (set PDK)");
  return kit;
}

}  // namespace upd
