// ======================================================================
// support.h  shared helpers of the unit tests
// ======================================================================
#pragma once

#include <initializer_list>
#include <string>

#include <gtest/gtest.h>

#include "kit/error.h"

namespace ileff::test {

// The call must throw ileff::Error whose message holds every piece
template <typename Call>
void expect_error(Call call, std::initializer_list<std::string> pieces) {
    try {
        call();
        ADD_FAILURE() << "no ileff::Error thrown";
    } catch (const Error& error) {
        std::string message = error.what();
        for (const std::string& piece : pieces)
            EXPECT_NE(message.find(piece), std::string::npos) << "'" << piece << "' not in: " << message;
    }
}

}  // namespace ileff::test
