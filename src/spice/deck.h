// ======================================================================
// deck.h  deck template filling
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "kit/kit.h"

namespace ileff::spice {

std::string read_template(const std::filesystem::path& file);

// Replaces every {{field}}. An unknown field, a field left unused, or a
// brace expression followed directly by a letter (ngspice drops such a
// suffix silently) throws ileff::Error.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& origin);

// Model lines of a corner, one a line, for a deck's {{models}} field
std::string model_lines(const Corner& corner);

// Number in the form decks use: up to ten digits, never a suffix
std::string spice_number(double value);

}  // namespace ileff::spice
