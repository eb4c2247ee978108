// ======================================================================
// test_checks.cpp  leakage, settling and pin charge checks
// ======================================================================
#include <cmath>
#include <string>

#include <gtest/gtest.h>

#include "cells/measure.h"
#include "kit/error.h"

using namespace ileff;
using cells::Edge;

TEST(LeakageCheck, AgreementWithinOnePercentPasses) {
    EXPECT_DOUBLE_EQ(cells::leakage_power(2.0e-12, 2.0198e-12, "inv"), 2.0e-12);
    EXPECT_DOUBLE_EQ(cells::leakage_power(2.0e-12, 1.9802e-12, "inv"), 2.0e-12);
}

TEST(LeakageCheck, JustPastOnePercentFailsInBothDirections) {
    EXPECT_THROW(cells::leakage_power(2.0e-12, 2.0202e-12, "inv"), Error);
    EXPECT_THROW(cells::leakage_power(2.0e-12, 1.9798e-12, "inv"), Error);
}

// The sky130A inv_1 case: 3.46 pW at the default gmin against 0.222 pW below it
TEST(LeakageCheck, DefaultGminAgainstLowGminFails) {
    try {
        cells::leakage_power(3.46e-12, 0.222e-12, "sky130_fd_sc_hd__inv_1 state !A");
        FAIL() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("sky130_fd_sc_hd__inv_1 state !A"), std::string::npos);
    }
}

TEST(LeakageCheck, ZeroNegativeOrGarbledFails) {
    EXPECT_THROW(cells::leakage_power(0, 0, "inv"), Error);
    EXPECT_THROW(cells::leakage_power(-1e-12, -1e-12, "inv"), Error);
    EXPECT_THROW(cells::leakage_power(NAN, 1e-12, "inv"), Error);
    EXPECT_THROW(cells::leakage_power(1e-12, INFINITY, "inv"), Error);
}

TEST(SettleCheck, WithinTwoPercentOfTheRailPasses) {
    EXPECT_NO_THROW(cells::check_settled(1.765, 1.8, 1.8, "Y"));
    EXPECT_NO_THROW(cells::check_settled(0.035, 0.0, 1.8, "Y"));
}

TEST(SettleCheck, JustPastTwoPercentFailsOnEitherRail) {
    EXPECT_THROW(cells::check_settled(1.763, 1.8, 1.8, "Y"), Error);
    EXPECT_THROW(cells::check_settled(0.037, 0.0, 1.8, "Y"), Error);
    EXPECT_THROW(cells::check_settled(1.8, 0.0, 1.8, "Y"), Error);
    EXPECT_THROW(cells::check_settled(NAN, 0.0, 1.8, "Y"), Error);
}

// A rising 1.8 V input that charges 3.6 fC reads -3.6e-15 in ngspice's sign: 2 fF
TEST(PinCapacitance, ChargeOverSwingWithSourceSign) {
    EXPECT_NEAR(cells::pin_capacitance(-3.6e-15, Edge::rise, 1.8, "A"), 2e-15, 1e-21);
    EXPECT_NEAR(cells::pin_capacitance(3.6e-15, Edge::fall, 1.8, "A"), 2e-15, 1e-21);
}

TEST(PinCapacitance, SwappedEdgeOrZeroFails) {
    EXPECT_THROW(cells::pin_capacitance(3.6e-15, Edge::rise, 1.8, "A"), Error);
    EXPECT_THROW(cells::pin_capacitance(-3.6e-15, Edge::fall, 1.8, "A"), Error);
    EXPECT_THROW(cells::pin_capacitance(0, Edge::rise, 1.8, "A"), Error);
    EXPECT_THROW(cells::pin_capacitance(NAN, Edge::fall, 1.8, "A"), Error);
}
