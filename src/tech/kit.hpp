// kit.hpp -- which process kit this run is for.  Every entry point calls require_kit() first.
#pragma once

#include <string>

namespace upd {

// Returns the kit name from $PDK (default sky130A).  Contract: throws std::runtime_error naming
// the kit when it is not one Upduo supports ("unknown kit 'nokit'"), and naming the kit and
// PDK_ROOT when PDK_ROOT is unset or has no <kit>/libs.tech ("kit 'sky130A' not found under
// PDK_ROOT=/x").  The generator reads no kit file (only the committed rule table
// tech/<kit>.rules, checked against the kit by tests/rules), but like every entry point it
// refuses to run for a kit that is not there, so nothing is written for a kit it cannot check.
std::string require_kit();

}  // namespace upd
