// ======================================================================
// pi.h  admittance moments and O'Brien-Savarino pi model
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "wires/tree.h"

namespace ileff::wires {

// Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the driver pin
struct Moments {
    double y1 = 0, y2 = 0, y3 = 0;
};

// Moments with receiver load (F)
Moments admittance_moments(const Tree& tree, double load);

// Node voltage moments m0 .. m(count - 1) of the tree driven at its driver pin
// by an ideal source, with the load (F) at the receiver: m0 is 1 everywhere,
// m1 is minus the Elmore delay. Throws as admittance_moments does.
std::vector<std::vector<double>> voltage_moments(const Tree& tree, double load, int count);

// C_near at driver, R, C_far
struct Pi {
    double c_near = 0, r = 0, c_far = 0;
};

// C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3. Throws naming the wire
// when R, C1 or C2 is not positive and finite. C1 below 1e-9 of y1 counts as
// zero, because it is rounding of y1 - C2.
Pi pi_model(const Moments& moments, const std::string& wire);

}  // namespace ileff::wires
