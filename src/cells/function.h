// ======================================================================
// function.h  Liberty functions, arcs and side states
// ======================================================================
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

namespace ileff::cells {

// Bit i: level of inputs[i]
using State = std::uint32_t;

// Boolean function in Liberty syntax: ! ' & * | + ^ ( ) 0 1, and a blank as AND
class Function {
public:
    // Throws ileff::Error on garbled text or a name not among inputs
    static Function parse(const std::string& text, const std::vector<std::string>& inputs);

    bool eval(State state) const;
    const std::vector<std::string>& inputs() const { return inputs_; }
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::vector<std::string> inputs_;
    std::shared_ptr<const Node> root_;
};

enum class Sense { positive_unate, negative_unate, non_unate };
const char* sense_name(Sense sense);

// Sensitising side state
struct ArcState {
    State side = 0;          // levels of the other inputs; the arc input's bit is 0
    bool inverting = false;  // output falls when the input rises
    std::string when;        // "A1&!A2" over the other inputs, in input order
};

struct Arc {
    std::string input;
    int input_index = 0;
    std::string output;
    Sense sense = Sense::positive_unate;
    std::vector<ArcState> states;  // in increasing order of side state
};

// Arcs of one output: every input that some side state sensitises
std::vector<Arc> arcs(const Function& function, const std::string& output);

// Condition text: "!A&B"
std::string when_text(const std::vector<std::string>& inputs, State state, int skip = -1);

}  // namespace ileff::cells
