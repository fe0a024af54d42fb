// kit.hpp -- which process kit this run is for.  Every entry point calls require_kit() first.
#pragma once

#include <string>

namespace upd {

// Returns the kit name from $PDK (default sky130A).  Contract: throws std::runtime_error naming
// the kit when it is not one Upduo supports ("unknown kit 'nokit'"); kit files themselves are
// not needed by the generator, only the committed rule table tech/<kit>.rules.
std::string require_kit();

}  // namespace upd
