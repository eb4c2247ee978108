// ======================================================================
// text.h  small string helpers of the readers
// ======================================================================
#pragma once

#include <string>

namespace ileff {

std::string lower(std::string text);
bool is_blank(char c);
std::string trim(const std::string& text);

// Length of the decimal number that starts text: an optional sign, digits
// with an optional point, and an optional exponent. Zero when there is no
// digit, or when an exponent letter has no digit after it.
std::size_t decimal_length(const std::string& text);

}  // namespace ileff
