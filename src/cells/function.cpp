// ======================================================================
// function.cpp  Liberty function parser and arc finder
// ======================================================================
#include "cells/function.h"

#include "kit/error.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <cctype>
#include <cstddef>
#include <set>
#include <utility>

namespace ileff::cells {

// ----------------------------------------------------------------------
// Expression tree
// ----------------------------------------------------------------------

struct Function::Node {
    enum class Kind { constant, input, inverse, conjunction, disjunction, exclusive };

    Kind kind = Kind::constant;
    int value = 0;  // input index, or the constant level
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = Function::Node;
using NodePtr = std::shared_ptr<const Node>;

constexpr std::size_t max_inputs = 16;

NodePtr make_leaf(Node::Kind kind, int value) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->value = value;
    return node;
}

NodePtr make_branch(Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

bool evaluate(const Node& node, State state) {
    switch (node.kind) {
        case Node::Kind::constant:
            return node.value != 0;
        case Node::Kind::input:
            return ((state >> node.value) & 1U) != 0;
        case Node::Kind::inverse:
            return !evaluate(*node.left, state);
        case Node::Kind::conjunction:
            return evaluate(*node.left, state) && evaluate(*node.right, state);
        case Node::Kind::disjunction:
            return evaluate(*node.left, state) || evaluate(*node.right, state);
        case Node::Kind::exclusive:
            return evaluate(*node.left, state) != evaluate(*node.right, state);
    }
    return false;
}

// ----------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------

enum class TokenKind { name, constant, invert, postfix_invert, conjunction, disjunction, exclusive, open, close, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string text;
    std::size_t column = 0;  // 1-based
};

bool name_start(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool name_part(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
}

// ----------------------------------------------------------------------
// Recursive descent parser
// ----------------------------------------------------------------------

class Parser {
public:
    Parser(const std::string& text, const std::vector<std::string>& inputs) : text_(text), inputs_(inputs) {}

    NodePtr parse() {
        // Tokens, at least one
        tokenize();
        if (tokens_.size() == 1) fail("is empty");

        // Whole text, nothing left over
        NodePtr root = parse_disjunction();
        const Token& rest = peek();
        if (rest.kind == TokenKind::close) fail(fmt::format("has an unbalanced ')' at column {}", rest.column));
        if (rest.kind != TokenKind::end)
            fail(fmt::format("has an unexpected '{}' at column {}", rest.text, rest.column));
        return root;
    }

private:
    [[noreturn]] void fail(const std::string& problem) const {
        throw Error(fmt::format("Liberty function \"{}\" {}", text_, problem));
    }

    void tokenize() {
        std::size_t position = 0;
        while (position < text_.size()) {
            const char c = text_[position];
            const std::size_t column = position + 1;
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++position;
                continue;
            }

            // Names and constants
            if (name_start(c) || std::isdigit(static_cast<unsigned char>(c))) {
                std::size_t stop = position + 1;
                while (stop < text_.size() && name_part(text_[stop])) ++stop;
                std::string word = text_.substr(position, stop - position);
                if (name_start(c)) {
                    tokens_.push_back({TokenKind::name, word, column});
                } else if (word == "0" || word == "1") {
                    tokens_.push_back({TokenKind::constant, word, column});
                } else {
                    fail(fmt::format("has a bad constant '{}' at column {}", word, column));
                }
                position = stop;
                continue;
            }

            // Operator characters
            TokenKind kind = TokenKind::end;
            switch (c) {
                case '!':
                    kind = TokenKind::invert;
                    break;
                case '\'':
                    kind = TokenKind::postfix_invert;
                    break;
                case '&':
                case '*':
                    kind = TokenKind::conjunction;
                    break;
                case '|':
                case '+':
                    kind = TokenKind::disjunction;
                    break;
                case '^':
                    kind = TokenKind::exclusive;
                    break;
                case '(':
                    kind = TokenKind::open;
                    break;
                case ')':
                    kind = TokenKind::close;
                    break;
                default:
                    fail(fmt::format("has an unknown character '{}' at column {}", c, column));
            }
            tokens_.push_back({kind, std::string(1, c), column});
            ++position;
        }
        tokens_.push_back({TokenKind::end, "", text_.size() + 1});
    }

    const Token& peek() const { return tokens_[next_]; }
    const Token& take() { return tokens_[next_++]; }

    bool operand_follows() const {
        const TokenKind kind = peek().kind;
        return kind == TokenKind::name || kind == TokenKind::constant || kind == TokenKind::open ||
               kind == TokenKind::invert;
    }

    // Precedence from loosest: OR, AND, XOR, NOT
    NodePtr parse_disjunction() {
        NodePtr node = parse_conjunction();
        while (peek().kind == TokenKind::disjunction) {
            take();
            node = make_branch(Node::Kind::disjunction, node, parse_conjunction());
        }
        return node;
    }

    // Two operands side by side, as in "A B", are an AND
    NodePtr parse_conjunction() {
        NodePtr node = parse_exclusive();
        for (;;) {
            if (peek().kind == TokenKind::conjunction)
                take();
            else if (!operand_follows())
                return node;
            node = make_branch(Node::Kind::conjunction, node, parse_exclusive());
        }
    }

    NodePtr parse_exclusive() {
        NodePtr node = parse_unary();
        while (peek().kind == TokenKind::exclusive) {
            take();
            node = make_branch(Node::Kind::exclusive, node, parse_unary());
        }
        return node;
    }

    NodePtr parse_unary() {
        if (peek().kind == TokenKind::invert) {
            take();
            return make_branch(Node::Kind::inverse, parse_unary());
        }

        NodePtr node = parse_primary();
        while (peek().kind == TokenKind::postfix_invert) {
            take();
            node = make_branch(Node::Kind::inverse, node);
        }
        return node;
    }

    NodePtr parse_primary() {
        const Token& token = take();
        switch (token.kind) {
            case TokenKind::constant:
                return make_leaf(Node::Kind::constant, token.text == "1" ? 1 : 0);

            case TokenKind::name:
                for (std::size_t index = 0; index < inputs_.size(); ++index)
                    if (inputs_[index] == token.text) return make_leaf(Node::Kind::input, static_cast<int>(index));
                fail(fmt::format("uses {}, which is not among the inputs ({})", token.text, fmt::join(inputs_, ", ")));

            case TokenKind::open: {
                NodePtr node = parse_disjunction();
                if (peek().kind != TokenKind::close) {
                    if (peek().kind == TokenKind::end)
                        fail(fmt::format("has an unbalanced '(' at column {}", token.column));
                    fail(fmt::format("has an unexpected '{}' at column {}", peek().text, peek().column));
                }
                take();
                return node;
            }

            case TokenKind::end:
                fail("ends where an operand is expected");

            default:
                fail(fmt::format("has '{}' at column {} where an operand is expected", token.text, token.column));
        }
    }

    const std::string& text_;
    const std::vector<std::string>& inputs_;
    std::vector<Token> tokens_;
    std::size_t next_ = 0;
};

}  // namespace

// ----------------------------------------------------------------------
// Function
// ----------------------------------------------------------------------

Function Function::parse(const std::string& text, const std::vector<std::string>& inputs) {
    // Input count
    if (inputs.size() > max_inputs)
        throw Error(fmt::format("Liberty function \"{}\" has {} inputs, at most {} are supported", text, inputs.size(),
                                max_inputs));

    // Inputs named once each
    std::set<std::string> seen;
    for (const auto& input : inputs)
        if (!seen.insert(input).second)
            throw Error(fmt::format("Liberty function \"{}\" lists input {} twice", text, input));

    // Parse tree
    Function function;
    function.text_ = text;
    function.inputs_ = inputs;
    function.root_ = Parser(text, inputs).parse();
    return function;
}

bool Function::eval(State state) const {
    if (!root_) throw Error("Liberty function evaluated before it was parsed");
    return evaluate(*root_, state);
}

const char* sense_name(Sense sense) {
    switch (sense) {
        case Sense::positive_unate:
            return "positive_unate";
        case Sense::negative_unate:
            return "negative_unate";
        case Sense::non_unate:
            return "non_unate";
    }
    return "non_unate";
}

// ----------------------------------------------------------------------
// Arcs and side states
// ----------------------------------------------------------------------

std::vector<Arc> arcs(const Function& function, const std::string& output) {
    const auto& inputs = function.inputs();
    const int count = static_cast<int>(inputs.size());
    const State states = State(1) << count;

    // One arc per sensitised input
    std::vector<Arc> result;
    for (int index = 0; index < count; ++index) {
        const State bit = State(1) << index;
        Arc arc;
        arc.input = inputs[index];
        arc.input_index = index;
        arc.output = output;

        // Sensitising side states
        for (State side = 0; side < states; ++side) {
            if (side & bit) continue;
            const bool low = function.eval(side);
            const bool high = function.eval(side | bit);
            if (low == high) continue;
            ArcState state;
            state.side = side;
            state.inverting = !high;
            state.when = when_text(inputs, side, index);
            arc.states.push_back(std::move(state));
        }
        if (arc.states.empty()) continue;

        // Arc sense
        bool inverting = false;
        bool following = false;
        for (const auto& state : arc.states) (state.inverting ? inverting : following) = true;
        if (inverting && following)
            arc.sense = Sense::non_unate;
        else if (inverting)
            arc.sense = Sense::negative_unate;
        else
            arc.sense = Sense::positive_unate;

        result.push_back(std::move(arc));
    }
    return result;
}

std::string when_text(const std::vector<std::string>& inputs, State state, int skip) {
    constexpr std::size_t state_bits = sizeof(State) * 8;
    if (inputs.size() > state_bits)
        throw Error(fmt::format("condition over {} inputs, a state holds at most {}", inputs.size(), state_bits));

    // Levels joined by '&'
    std::string text;
    for (std::size_t index = 0; index < inputs.size(); ++index) {
        if (static_cast<int>(index) == skip) continue;
        if (!text.empty()) text += '&';
        if (((state >> index) & 1U) == 0) text += '!';
        text += inputs[index];
    }
    return text;
}

}  // namespace ileff::cells
