// ======================================================================
// test_measure.cpp  tests of ramps, thresholds and meas lines
// ======================================================================
#include "cells/measure.h"

#include "kit/error.h"

#include <gtest/gtest.h>

#include "support.h"

#include <limits>
#include <string>

namespace ileff::cells {
namespace {

using test::expect_error;

// 20/80 slews, 50% delays
liberty::Header even_header(double derate) {
    liberty::Header header;
    header.input_threshold_rise = header.input_threshold_fall = 0.5;
    header.output_threshold_rise = header.output_threshold_fall = 0.5;
    header.slew_lower_rise = header.slew_lower_fall = 0.2;
    header.slew_upper_rise = header.slew_upper_fall = 0.8;
    header.slew_derate = derate;
    return header;
}

// Rise differs from fall
liberty::Header uneven_header() {
    liberty::Header header;
    header.input_threshold_rise = 0.4;
    header.input_threshold_fall = 0.6;
    header.output_threshold_rise = 0.45;
    header.output_threshold_fall = 0.55;
    header.slew_lower_rise = 0.2;
    header.slew_upper_rise = 0.8;
    header.slew_lower_fall = 0.3;
    header.slew_upper_fall = 0.7;
    header.slew_derate = 1;
    return header;
}

// ----------------------------------------------------------------------
// Ramps
// ----------------------------------------------------------------------

TEST(MeasureRamp, FullSwingOfAnIndexSlew) {
    // 0.1 ns between 20% and 80% is 60% of the swing, so the full ramp is
    // 0.1 / 0.6 = 0.16667 ns. A derate of 0.5 halves it to 0.08333 ns.
    EXPECT_NEAR(full_ramp(0.1e-9, even_header(1), Edge::rise), 0.1e-9 / 0.6, 0.1e-9 / 0.6 * 1e-4);
    EXPECT_NEAR(full_ramp(0.1e-9, even_header(1), Edge::rise), 0.16667e-9, 0.16667e-9 * 1e-4);
    EXPECT_NEAR(full_ramp(0.1e-9, even_header(1), Edge::fall), 0.16667e-9, 0.16667e-9 * 1e-4);
    EXPECT_NEAR(full_ramp(0.1e-9, even_header(0.5), Edge::rise), 0.083333e-9, 0.083333e-9 * 1e-4);
    EXPECT_NEAR(full_ramp(0.1e-9, even_header(0.5), Edge::fall), 0.083333e-9, 0.083333e-9 * 1e-4);
}

TEST(MeasureRamp, EachEdgeUsesItsOwnThresholds) {
    // Rise 20% to 80% gives 0.1 / 0.6, fall 30% to 70% gives 0.1 / 0.4
    liberty::Header header = uneven_header();
    EXPECT_NEAR(full_ramp(0.1e-9, header, Edge::rise), 0.16667e-9, 0.16667e-9 * 1e-4);
    EXPECT_NEAR(full_ramp(0.1e-9, header, Edge::fall), 0.25e-9, 0.25e-9 * 1e-4);
}

TEST(MeasureRamp, ZeroSlewThrows) {
    expect_error([] { full_ramp(0, even_header(1), Edge::rise); }, {"slew"});
    expect_error([] { full_ramp(-0.1e-9, even_header(1), Edge::fall); }, {"slew"});
}

TEST(MeasureRamp, ZeroDerateThrows) {
    expect_error([] { full_ramp(0.1e-9, even_header(0), Edge::rise); }, {"derate"});
    expect_error([] { full_ramp(0.1e-9, even_header(-0.5), Edge::fall); }, {"derate"});
}

TEST(MeasureRamp, LowerNotBelowUpperThrows) {
    // Equal rise thresholds
    liberty::Header equal = even_header(1);
    equal.slew_lower_rise = equal.slew_upper_rise = 0.5;
    expect_error([&] { full_ramp(0.1e-9, equal, Edge::rise); }, {"threshold"});
    EXPECT_NO_THROW(full_ramp(0.1e-9, equal, Edge::fall));

    // Swapped fall thresholds
    liberty::Header swapped = even_header(1);
    swapped.slew_lower_fall = 0.8;
    swapped.slew_upper_fall = 0.2;
    expect_error([&] { full_ramp(0.1e-9, swapped, Edge::fall); }, {"threshold"});
    EXPECT_NO_THROW(full_ramp(0.1e-9, swapped, Edge::rise));
}

TEST(MeasureRamp, WrittenSlewDividesByTheDerate) {
    EXPECT_DOUBLE_EQ(written_slew(0.06e-9, even_header(1)), 0.06e-9);
    EXPECT_DOUBLE_EQ(written_slew(0.06e-9, even_header(0.5)), 0.12e-9);
    EXPECT_DOUBLE_EQ(written_slew(0.06e-9, even_header(0.6)), 0.1e-9);
    expect_error([] { written_slew(0.06e-9, even_header(0)); }, {"derate"});
}

// ----------------------------------------------------------------------
// Thresholds
// ----------------------------------------------------------------------

TEST(MeasureThreshold, InputUsesTheEdgeAsked) {
    liberty::Header header = uneven_header();
    EXPECT_DOUBLE_EQ(input_threshold(header, Edge::rise, 1.8), 0.72);
    EXPECT_DOUBLE_EQ(input_threshold(header, Edge::fall, 1.8), 1.08);
}

TEST(MeasureThreshold, OutputUsesTheEdgeAsked) {
    liberty::Header header = uneven_header();
    EXPECT_DOUBLE_EQ(output_threshold(header, Edge::rise, 1.2), 0.54);
    EXPECT_DOUBLE_EQ(output_threshold(header, Edge::fall, 1.2), 0.66);
}

TEST(MeasureThreshold, EdgeNames) {
    EXPECT_STREQ(edge_name(Edge::rise), "rise");
    EXPECT_STREQ(edge_name(Edge::fall), "fall");
    EXPECT_EQ(opposite(Edge::rise), Edge::fall);
    EXPECT_EQ(opposite(Edge::fall), Edge::rise);
}

// ----------------------------------------------------------------------
// meas lines
// ----------------------------------------------------------------------

TEST(MeasureLine, DelayRisingInFallingOut) {
    EXPECT_EQ(delay_measure("tphl", "a", Edge::rise, "y", Edge::fall, uneven_header(), 1.8, 1e-11),
              "meas tran tphl trig v(a) val=0.72 td=1e-11 rise=1 targ v(y) val=0.99 td=1e-11 fall=1");
}

TEST(MeasureLine, DelayFallingInRisingOut) {
    EXPECT_EQ(delay_measure("tplh", "a", Edge::fall, "y", Edge::rise, uneven_header(), 1.8, 2e-9),
              "meas tran tplh trig v(a) val=1.08 td=2e-09 fall=1 targ v(y) val=0.81 td=2e-09 rise=1");
}

TEST(MeasureLine, SlewOfARisingEdge) {
    // 20% and 80% of VDD
    EXPECT_EQ(slew_measure("trise", "y", Edge::rise, uneven_header(), 1.8, 1e-11),
              "meas tran trise trig v(y) val=0.36 td=1e-11 rise=1 targ v(y) val=1.44 td=1e-11 rise=1");
}

TEST(MeasureLine, SlewOfAFallingEdgeGoesFromUpperToLower) {
    // 70% and 30% of VDD
    EXPECT_EQ(slew_measure("tfall", "y", Edge::fall, uneven_header(), 1.8, 1e-11),
              "meas tran tfall trig v(y) val=1.26 td=1e-11 fall=1 targ v(y) val=0.54 td=1e-11 fall=1");
}

// ----------------------------------------------------------------------
// Output slews
// ----------------------------------------------------------------------

TEST(MeasureSlew, PositiveSlewReturnedUnchanged) {
    EXPECT_EQ(positive_slew(35e-12, "inv_1"), 35e-12);
    EXPECT_EQ(positive_slew(1e-15, "inv_1"), 1e-15);
}

TEST(MeasureSlew, ZeroSlewThrows) {
    expect_error([] { positive_slew(0, "nand2_1 (p4)"); }, {"nand2_1 (p4)", "not a positive number"});
}

TEST(MeasureSlew, NegativeSlewThrows) {
    expect_error([] { positive_slew(-2e-12, "nand2_1 (p4)"); }, {"nand2_1 (p4)", "not a positive number"});
}

TEST(MeasureSlew, NotANumberThrows) {
    double nan = std::numeric_limits<double>::quiet_NaN();
    expect_error([nan] { positive_slew(nan, "nand2_1 (p4)"); }, {"nand2_1 (p4)", "not a positive number"});
}

TEST(MeasureSlew, InfiniteSlewThrows) {
    double infinite = std::numeric_limits<double>::infinity();
    expect_error([infinite] { positive_slew(infinite, "nand2_1 (p5)"); }, {"nand2_1 (p5)", "not a positive number"});
}

}  // namespace
}  // namespace ileff::cells
