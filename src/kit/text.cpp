// ======================================================================
// text.cpp  small string helpers of the readers
// ======================================================================
#include "kit/text.h"

#include <cctype>

namespace ileff {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool is_blank(char c) {
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

std::string trim(const std::string& text) {
    std::size_t first = 0;
    while (first < text.size() && is_blank(text[first])) ++first;
    std::size_t last = text.size();
    while (last > first && is_blank(text[last - 1])) --last;
    return text.substr(first, last - first);
}

std::size_t decimal_length(const std::string& text) {
    auto digits = [&](std::size_t& at) {
        std::size_t start = at;
        while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at]))) ++at;
        return at - start;
    };

    // Sign, digits and point
    std::size_t at = 0;
    if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
    std::size_t mantissa = digits(at);
    if (at < text.size() && text[at] == '.') {
        ++at;
        mantissa += digits(at);
    }
    if (mantissa == 0) return 0;

    // Exponent with its digits
    if (at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
        std::size_t exponent = at + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) ++exponent;
        if (digits(exponent) == 0) return 0;
        at = exponent;
    }
    return at;
}

}  // namespace ileff
