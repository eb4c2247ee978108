// ======================================================================
// support.h  shared helpers of the unit tests
// ======================================================================
#pragma once

#include <filesystem>
#include <initializer_list>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "kit/error.h"

namespace ileff::test {

// Error holding all pieces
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

// Empty folder of this test process under the temporary folder
inline std::filesystem::path scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / fmt::format("ileff-test-{}-{}", getpid(), name);
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace ileff::test
