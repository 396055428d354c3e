// ------------------------------------------------------------------
// spice.hpp : running ngspice decks in a work folder
// ------------------------------------------------------------------
#pragma once
#include <string>

namespace bq {

// Writes the deck and a .spiceinit with the kit's compact models into folder, runs ngspice in
// batch mode there and throws when it fails or its log reports an error. Returns the CPU seconds
// of that run alone, so runs can share a folder and overlap in time.
double run_ngspice(const std::string& folder, const std::string& name, const std::string& deck);

std::string read_text(const std::string& path);
std::string environment(const char* name);

// Same as environment, but returns fallback where the variable is unset
std::string environment_or(const char* name, const std::string& fallback);

}  // namespace bq
