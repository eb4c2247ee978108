// ======================================================================
// error.h  error type of every step
// ======================================================================
#pragma once

#include <stdexcept>
#include <string>

namespace ileff {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace ileff
