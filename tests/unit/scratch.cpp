// ======================================================================
// scratch.cpp  removal of the scratch root after the last test
// ======================================================================
#include <filesystem>
#include <system_error>

#include <gtest/gtest.h>

#include "support.h"

namespace {

// Runs once after the last test, passed or failed
class ScratchRoot : public testing::Environment {
public:
    void TearDown() override {
        std::error_code error;
        std::filesystem::remove_all(ileff::test::scratch_root(), error);
        if (error) ADD_FAILURE() << "cannot remove " << ileff::test::scratch_root() << ": " << error.message();
    }
};

// Registered before main, because the tests link gtest_main
testing::Environment* const scratch_environment = testing::AddGlobalTestEnvironment(new ScratchRoot);

}  // namespace
