// ======================================================================
// parser.cpp  Liberty syntax tree reader
// ======================================================================
#include "liberty/parser.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string_view>

#include <fmt/format.h>

#include "kit/error.h"

namespace ileff::liberty {

// ----------------------------------------------------------------------
// Tree access
// ----------------------------------------------------------------------

const std::string& Group::name() const {
    static const std::string empty;
    return names.empty() ? empty : names.front();
}

const Attribute* Group::attribute(const std::string& wanted) const {
    for (const auto& attribute : attributes)
        if (attribute.name == wanted) return &attribute;
    return nullptr;
}

const Group* Group::group(const std::string& wanted_type, const std::string& wanted_name) const {
    for (const auto& child : groups)
        if (child.type == wanted_type && child.name() == wanted_name) return &child;
    return nullptr;
}

std::vector<const Group*> Group::groups_of(const std::string& wanted_type) const {
    std::vector<const Group*> found;
    for (const auto& child : groups)
        if (child.type == wanted_type) found.push_back(&child);
    return found;
}

// ----------------------------------------------------------------------
// Lexer
// ----------------------------------------------------------------------

namespace {

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string_view text;
    int line = 0;
    bool after_newline = false;  // a real line break, not a continuation, came before it
};

const char* kind_name(Kind kind) {
    switch (kind) {
        case Kind::word:
            return "word";
        case Kind::string:
            return "string";
        case Kind::open_paren:
            return "'('";
        case Kind::close_paren:
            return "')'";
        case Kind::open_brace:
            return "'{'";
        case Kind::close_brace:
            return "'}'";
        case Kind::colon:
            return "':'";
        case Kind::semicolon:
            return "';'";
        case Kind::comma:
            return "','";
        case Kind::end:
            return "end of file";
    }
    return "token";
}

bool is_delimiter(char c) {
    switch (c) {
        case ' ':
        case '\t':
        case '\r':
        case '\n':
        case '\f':
        case '\v':
        case '(':
        case ')':
        case '{':
        case '}':
        case ':':
        case ';':
        case ',':
        case '"':
        case '\\':
            return true;
        default:
            return false;
    }
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& origin) : text_(text), origin_(origin) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(fmt::format("{}:{}: {}", origin_, line, message));
    }

    Token next() {
        bool newline = skip_blank();
        Token token;
        token.line = line_;
        token.after_newline = newline;
        if (pos_ >= text_.size()) return token;

        // Punctuation and strings
        char c = text_[pos_];
        switch (c) {
            case '(':
                return single(token, Kind::open_paren);
            case ')':
                return single(token, Kind::close_paren);
            case '{':
                return single(token, Kind::open_brace);
            case '}':
                return single(token, Kind::close_brace);
            case ':':
                return single(token, Kind::colon);
            case ';':
                return single(token, Kind::semicolon);
            case ',':
                return single(token, Kind::comma);
            case '"':
                return quoted(token);
            case '\\':
                fail(line_, "stray '\\' that does not end a line");
            default:
                break;
        }

        // Word before delimiter or comment
        std::size_t start = pos_;
        while (pos_ < text_.size() && !is_delimiter(text_[pos_])) {
            if (text_[pos_] == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
            ++pos_;
        }
        token.kind = Kind::word;
        token.text = std::string_view(text_).substr(start, pos_ - start);
        return token;
    }

    // Continuations removed
    static std::string unquote(std::string_view raw) {
        std::string out;
        out.reserve(raw.size());
        for (std::size_t i = 0; i < raw.size(); ++i) {
            if (raw[i] == '\\') {
                std::size_t j = i + 1;
                while (j < raw.size() && (raw[j] == ' ' || raw[j] == '\t' || raw[j] == '\r')) ++j;
                if (j < raw.size() && raw[j] == '\n') {
                    i = j;
                    continue;
                }
            }
            out.push_back(raw[i]);
        }
        return out;
    }

private:
    Token single(Token& token, Kind kind) {
        token.kind = kind;
        token.text = std::string_view(text_).substr(pos_, 1);
        ++pos_;
        return token;
    }

    Token quoted(Token& token) {
        std::size_t start = ++pos_;
        while (true) {
            if (pos_ >= text_.size() || text_[pos_] == '\n') fail(token.line, "unterminated string");
            char c = text_[pos_];
            if (c == '"') break;

            // Continuation or escape
            if (c == '\\' && pos_ + 1 < text_.size()) {
                std::size_t j = continuation_end(pos_);
                if (j != 0) {
                    if (text_[j - 1] == '\n') ++line_;
                    pos_ = j;
                    continue;
                }
                pos_ += 2;  // escaped character, kept as written
                continue;
            }
            ++pos_;
        }
        token.kind = Kind::string;
        token.text = std::string_view(text_).substr(start, pos_ - start);
        ++pos_;
        return token;
    }

    // Position after "\ <blanks> newline" starting at pos, or 0 when it is not one
    std::size_t continuation_end(std::size_t pos) const {
        std::size_t j = pos + 1;
        while (j < text_.size() && (text_[j] == ' ' || text_[j] == '\t' || text_[j] == '\r')) ++j;
        if (j < text_.size() && text_[j] == '\n') return j + 1;
        if (j >= text_.size()) return j;
        return 0;
    }

    // Skips blanks, comments and continuations; true when a real newline was passed
    bool skip_blank() {
        bool newline = false;
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                newline = true;
                ++line_;
                ++pos_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++pos_;
            } else if (c == '\\') {
                std::size_t j = continuation_end(pos_);
                if (j == 0) return newline;
                if (text_[j - 1] == '\n') ++line_;
                pos_ = j;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                int opened = line_;
                std::size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string::npos) fail(opened, "unterminated comment");
                for (std::size_t i = pos_; i < close; ++i)
                    if (text_[i] == '\n') {
                        ++line_;
                        newline = true;
                    }
                pos_ = close + 2;
            } else {
                return newline;
            }
        }
        return newline;
    }

    const std::string& text_;
    const std::string& origin_;
    std::size_t pos_ = 0;
    int line_ = 1;
};

// ----------------------------------------------------------------------
// Grammar
// ----------------------------------------------------------------------

class Parser {
public:
    Parser(const std::string& text, const std::string& origin) : lexer_(text, origin) { advance(); }

    Group run() {
        if (token_.kind == Kind::end) lexer_.fail(token_.line, "empty file, no library group");
        if (token_.kind != Kind::word) unexpected("at the start of the file");

        // Top group type and names
        Token type = token_;
        advance();
        if (token_.kind != Kind::open_paren)
            lexer_.fail(type.line,
                        fmt::format("expected a group such as 'library (NAME) {{' but found '{}'", type.text));
        std::vector<std::string> names = value_list(type);
        if (token_.kind != Kind::open_brace)
            lexer_.fail(type.line, fmt::format("'{}' at the top of the file is not a group", type.text));

        // Root group and body
        Group root;
        root.type = std::string(type.text);
        root.names = std::move(names);
        root.line = type.line;
        advance();
        body(root);

        if (token_.kind != Kind::end) unexpected(fmt::format("after the end of group '{}'", root.type));
        return root;
    }

private:
    void advance() { token_ = lexer_.next(); }

    [[noreturn]] void unexpected(const std::string& where) const {
        std::string found = token_.kind == Kind::word || token_.kind == Kind::string
                                ? fmt::format("'{}'", token_.text)
                                : std::string(kind_name(token_.kind));
        lexer_.fail(token_.line, fmt::format("stray {} {}", found, where));
    }

    std::string value_text() const {
        return token_.kind == Kind::string ? Lexer::unquote(token_.text) : std::string(token_.text);
    }

    // "( v1, v2 )" with the current token on '('; leaves the token after ')'
    std::vector<std::string> value_list(const Token& owner) {
        // Empty list
        std::vector<std::string> values;
        advance();
        if (token_.kind == Kind::close_paren) {
            advance();
            return values;
        }

        // Values and commas
        while (true) {
            if (token_.kind == Kind::end)
                lexer_.fail(owner.line, fmt::format("'(' of '{}' is never closed", owner.text));
            if (token_.kind != Kind::word && token_.kind != Kind::string)
                unexpected(fmt::format("in the list of '{}'", owner.text));
            values.push_back(value_text());
            advance();
            if (token_.kind == Kind::close_paren) break;
            if (token_.kind != Kind::comma) {
                if (token_.kind == Kind::end)
                    lexer_.fail(owner.line, fmt::format("'(' of '{}' is never closed", owner.text));
                unexpected(fmt::format("in the list of '{}', expected ',' or ')'", owner.text));
            }
            advance();
        }
        advance();
        return values;
    }

    // Optional ';' at the end of a statement, omitted only before a line break or '}'
    void statement_end(const Token& owner) {
        if (token_.kind == Kind::semicolon) {
            advance();
            return;
        }
        if (token_.after_newline || token_.kind == Kind::close_brace) return;
        if (token_.kind == Kind::end) return;
        unexpected(fmt::format("after attribute '{}', expected ';'", owner.text));
    }

    // Statements up to '}'
    void body(Group& group) {
        while (true) {
            if (token_.kind == Kind::close_brace) {
                advance();
                return;
            }
            if (token_.kind == Kind::end)
                lexer_.fail(group.line, fmt::format("group '{}' is never closed", group.type));
            if (token_.kind == Kind::semicolon) {
                advance();
                continue;
            }
            if (token_.kind != Kind::word) unexpected(fmt::format("in group '{}'", group.type));

            // Simple attribute
            Token name = token_;
            advance();
            if (token_.kind == Kind::colon) {
                advance();
                if (token_.kind != Kind::word && token_.kind != Kind::string)
                    unexpected(fmt::format("as the value of '{}'", name.text));
                Attribute attribute;
                attribute.name = std::string(name.text);
                attribute.values.push_back(value_text());
                attribute.line = name.line;
                advance();
                statement_end(name);
                group.attributes.push_back(std::move(attribute));
            } else if (token_.kind == Kind::open_paren) {
                // Group or complex attribute
                std::vector<std::string> values = value_list(name);
                if (token_.kind == Kind::open_brace) {
                    Group child;
                    child.type = std::string(name.text);
                    child.names = std::move(values);
                    child.line = name.line;
                    advance();
                    body(child);
                    group.groups.push_back(std::move(child));
                } else {
                    Attribute attribute;
                    attribute.name = std::string(name.text);
                    attribute.values = std::move(values);
                    attribute.complex = true;
                    attribute.line = name.line;
                    statement_end(name);
                    group.attributes.push_back(std::move(attribute));
                }
            } else {
                lexer_.fail(name.line, fmt::format("stray '{}' in group '{}', expected ':' or '(' after it", name.text,
                                                   group.type));
            }
        }
    }

    Lexer lexer_;
    Token token_;
};

}  // namespace

// ----------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------

Group parse(const std::string& text, const std::string& origin) {
    return Parser(text, origin).run();
}

Group read_file(const std::filesystem::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw Error(fmt::format("{}: cannot open the Liberty file", file.string()));
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    if (stream.bad()) throw Error(fmt::format("{}: cannot read the Liberty file", file.string()));
    return parse(buffer.str(), file.string());
}

std::vector<double> parse_list(const std::string& text, const std::string& what) {
    std::vector<double> numbers;
    std::size_t start = 0;
    while (true) {
        // Item before the comma
        std::size_t comma = text.find(',', start);
        std::string item = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);

        // Trimmed, not empty
        std::size_t first = item.find_first_not_of(" \t\r\n");
        std::size_t last = item.find_last_not_of(" \t\r\n");
        if (first == std::string::npos) {
            if (numbers.empty() && comma == std::string::npos)
                throw Error(fmt::format("{}: empty list of numbers", what));
            throw Error(fmt::format("{}: empty item {} in \"{}\"", what, numbers.size() + 1, text));
        }
        item = item.substr(first, last - first + 1);

        // Item as finite number
        errno = 0;
        char* stop = nullptr;
        double value = std::strtod(item.c_str(), &stop);
        if (stop != item.c_str() + item.size() || errno == ERANGE || !std::isfinite(value))
            throw Error(
                fmt::format("{}: '{}' is not a number (item {} of \"{}\")", what, item, numbers.size() + 1, text));
        numbers.push_back(value);

        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return numbers;
}

const Group& library_group(const Group& root, const std::string& origin) {
    const Group* library = root.type == "library" ? &root : root.group("library", "");
    if (!library) throw Error(fmt::format("{} holds no library group", origin));
    return *library;
}

}  // namespace ileff::liberty
