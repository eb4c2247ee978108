// ======================================================================
// tree_file.h  trees.txt and pi.txt of the wire step
// ======================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "wires/pi.h"
#include "wires/tree.h"

namespace ileff::wires {

// Ruled banner with the title, then one '#' line a comment. Throws on a
// comment of more than one line.
std::string file_head(const std::string& title, const std::vector<std::string>& comments);

// ----------------------------------------------------------------------
// Trees file, trees.txt
// ----------------------------------------------------------------------

// Text of trees.txt for the kit's process (sky130A, ihp-sg13g2). Each
// comment becomes one '#' line under the banner. Throws naming the tree when
// check_tree refuses it, when its end nodes are not named by its pins, or
// when a name holds a blank.
std::string trees_text(const std::string& process, const std::vector<std::string>& comments,
                       const std::vector<Tree>& trees);
void write_trees(const std::filesystem::path& file, const std::string& process,
                 const std::vector<std::string>& comments, const std::vector<Tree>& trees);

// Trees of a trees.txt written for process, in file order. Throws naming the
// file and line on anything out of the format, a foreign kit, or a tree that
// check_tree refuses.
std::vector<Tree> read_trees(const std::filesystem::path& file, const std::string& process);

// ----------------------------------------------------------------------
// Pi file, pi.txt
// ----------------------------------------------------------------------

struct WirePi {
    std::string wire;
    Pi pi;
};

// Pi models of one corner, every wire loaded by the same receiver pin
struct PiSet {
    std::string corner;
    std::string receiver_cell, receiver_pin;
    double receiver_cap = 0;  // F, from written Liberty
    std::vector<WirePi> wires;
};

// Throws when a name holds a blank or a value is not positive and finite
std::string pi_text(const std::string& process, const std::vector<std::string>& comments, const PiSet& pis);
void write_pis(const std::filesystem::path& file, const std::string& process,
               const std::vector<std::string>& comments, const PiSet& pis);

// pi.txt for process and corner
PiSet read_pis(const std::filesystem::path& file, const std::string& process, const std::string& corner);

}  // namespace ileff::wires
