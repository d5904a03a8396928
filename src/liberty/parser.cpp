// Liberty reader
#include "liberty/parser.hpp"

#include <cctype>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::liberty {

const Attribute* Group::find(const std::string& attribute_name) const
{
    for (const auto& attribute : attributes)
        if (attribute.name == attribute_name) return &attribute;
    return nullptr;
}

const std::string& Group::simple(const std::string& attribute_name) const
{
    const Attribute* attribute = find(attribute_name);
    if (!attribute || attribute->complex || attribute->values.size() != 1)
        throw Error("group " + type + "(" + name() + ") at line " + std::to_string(line) +
                    " has no simple attribute " + attribute_name);
    return attribute->values.front();
}

double Group::number(const std::string& attribute_name) const
{
    return parse_number(simple(attribute_name), type + "." + attribute_name);
}

std::vector<const Group*> Group::children(const std::string& child_type) const
{
    std::vector<const Group*> out;
    for (const auto& group : groups)
        if (group.type == child_type) out.push_back(&group);
    return out;
}

const Group* Group::child(const std::string& child_type, const std::string& arg) const
{
    for (const auto& group : groups)
        if (group.type == child_type && group.name() == arg) return &group;
    return nullptr;
}

namespace {

enum class Kind { Word, String, Punct, End };

struct Token {
    Kind kind = Kind::End;
    std::string text;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Token next()
    {
        skip();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) return token;
        const char c = text_[position_];
        if (c == '"') {
            ++position_;
            std::string value;
            while (position_ < text_.size() && text_[position_] != '"') {
                if (text_[position_] == '\\' && position_ + 1 < text_.size()) {
                    // Line continuation inside a string
                    if (text_[position_ + 1] == '\n') {
                        ++line_;
                        position_ += 2;
                        continue;
                    }
                }
                if (text_[position_] == '\n') ++line_;
                value.push_back(text_[position_++]);
            }
            if (position_ >= text_.size()) fail("unterminated string", token.line);
            ++position_;
            token.kind = Kind::String;
            token.text = value;
            return token;
        }
        if (std::string("(){}:;,").find(c) != std::string::npos) {
            ++position_;
            token.kind = Kind::Punct;
            token.text = std::string(1, c);
            return token;
        }
        std::string word;
        while (position_ < text_.size()) {
            const char d = text_[position_];
            if (std::isspace(static_cast<unsigned char>(d)) || d == '"' ||
                std::string("(){}:;,").find(d) != std::string::npos)
                break;
            if (d == '\\') break;
            if (d == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') break;
            word.push_back(d);
            ++position_;
        }
        if (word.empty()) fail(std::string("unexpected character '") + c + "'", token.line);
        token.kind = Kind::Word;
        token.text = word;
        return token;
    }

    [[noreturn]] void fail(const std::string& message, int line) const
    {
        throw Error(source_ + ":" + std::to_string(line) + ": " + message);
    }

private:
    void skip()
    {
        while (position_ < text_.size()) {
            const char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (c == '\\') {
                // Backslash before a line end joins lines
                size_t look = position_ + 1;
                while (look < text_.size() && (text_[look] == ' ' || text_[look] == '\t' || text_[look] == '\r'))
                    ++look;
                if (look < text_.size() && text_[look] == '\n') {
                    position_ = look + 1;
                    ++line_;
                } else {
                    fail("stray backslash", line_);
                }
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                const size_t end = text_.find("*/", position_ + 2);
                if (end == std::string::npos) fail("unterminated comment", line_);
                for (size_t i = position_; i < end; ++i)
                    if (text_[i] == '\n') ++line_;
                position_ = end + 2;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '/') {
                while (position_ < text_.size() && text_[position_] != '\n') ++position_;
            } else {
                break;
            }
        }
    }

    const std::string& text_;
    std::string source_;
    size_t position_ = 0;
    int line_ = 1;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : lexer_(text, source) { advance(); }

    std::vector<Group> parse_all()
    {
        std::vector<Group> groups;
        while (current_.kind != Kind::End) {
            Group group;
            if (!statement(group, true)) lexer_.fail("attribute outside any group", current_.line);
            groups.push_back(std::move(group));
        }
        return groups;
    }

private:
    void advance() { current_ = lexer_.next(); }

    bool is(const char* punct) const { return current_.kind == Kind::Punct && current_.text == punct; }

    void expect(const char* punct)
    {
        if (!is(punct))
            lexer_.fail(std::string("expected '") + punct + "', found '" + current_.text + "'", current_.line);
        advance();
    }

    // Parse one statement; returns true for a group, filling group
    bool statement(Group& group, bool top, Group* parent = nullptr)
    {
        if (current_.kind != Kind::Word)
            lexer_.fail("expected a name, found '" + current_.text + "'", current_.line);
        const std::string name = current_.text;
        const int line = current_.line;
        advance();
        if (is(":")) {
            advance();
            Attribute attribute;
            attribute.name = name;
            attribute.line = line;
            std::string value;
            bool first = true;
            while (!is(";") && !is("}") && current_.kind != Kind::End) {
                if (current_.line != line && !first) break;
                if (!first) value += " ";
                value += current_.text;
                first = false;
                advance();
            }
            if (first) lexer_.fail("attribute " + name + " has no value", line);
            if (is(";")) advance();
            attribute.values.push_back(value);
            if (top || !parent) lexer_.fail("attribute " + name + " outside any group", line);
            parent->attributes.push_back(std::move(attribute));
            return false;
        }
        if (!is("(")) lexer_.fail("expected ':' or '(' after " + name, line);
        advance();
        std::vector<std::string> args;
        while (!is(")")) {
            if (current_.kind == Kind::End) lexer_.fail("unterminated argument list of " + name, line);
            if (is(",")) {
                advance();
                continue;
            }
            if (current_.kind == Kind::Punct)
                lexer_.fail("unexpected '" + current_.text + "' in arguments of " + name, current_.line);
            args.push_back(current_.text);
            advance();
        }
        advance();
        if (is("{")) {
            advance();
            group.type = name;
            group.args = args;
            group.line = line;
            while (!is("}")) {
                if (current_.kind == Kind::End) lexer_.fail("group " + name + " is not closed", line);
                Group child;
                if (statement(child, false, &group)) group.groups.push_back(std::move(child));
            }
            advance();
            if (is(";")) advance();
            return true;
        }
        if (top || !parent) lexer_.fail("attribute " + name + " outside any group", line);
        Attribute attribute;
        attribute.name = name;
        attribute.values = args;
        attribute.complex = true;
        attribute.line = line;
        parent->attributes.push_back(std::move(attribute));
        if (is(";")) advance();
        return false;
    }

    Lexer lexer_;
    Token current_;
};

}  // namespace

std::vector<Group> parse(const std::string& text, const std::string& source)
{
    Parser parser(text, source);
    return parser.parse_all();
}

Group parse_library(const std::string& text, const std::string& source)
{
    auto groups = parse(text, source);
    if (groups.size() != 1 || groups.front().type != "library")
        throw Error(source + ": expected exactly one library group");
    return std::move(groups.front());
}

namespace {

// Find "cell (NAME)" heads by scanning, because std::regex is slow on whole libraries
struct CellHead {
    std::string name;
    size_t start = 0;
};

std::vector<CellHead> cell_heads(const std::string& text)
{
    std::vector<CellHead> heads;
    size_t position = 0;
    while ((position = text.find("cell", position)) != std::string::npos) {
        const size_t start = position;
        position += 4;
        const bool word_start = start == 0 || std::isspace(static_cast<unsigned char>(text[start - 1])) ||
                                text[start - 1] == '{' || text[start - 1] == ';';
        if (!word_start) continue;
        size_t i = position;
        while (i < text.size() && (text[i] == ' ' || text[i] == '\t')) ++i;
        if (i >= text.size() || text[i] != '(') continue;
        ++i;
        while (i < text.size() && (text[i] == ' ' || text[i] == '"')) ++i;
        std::string name;
        while (i < text.size() && (std::isalnum(static_cast<unsigned char>(text[i])) || text[i] == '_'))
            name.push_back(text[i++]);
        while (i < text.size() && (text[i] == ' ' || text[i] == '"')) ++i;
        if (name.empty() || i >= text.size() || text[i] != ')') continue;
        heads.push_back({name, start});
    }
    return heads;
}

}  // namespace

std::string extract_cell_text(const std::string& library_text, const std::string& cell)
{
    for (const auto& head : cell_heads(library_text)) {
        if (head.name != cell) continue;
        int depth = 0;
        bool in_string = false;
        for (size_t i = head.start; i < library_text.size(); ++i) {
            const char c = library_text[i];
            if (c == '"') in_string = !in_string;
            if (in_string) continue;
            if (c == '{') ++depth;
            if (c == '}' && --depth == 0) return library_text.substr(head.start, i - head.start + 1);
        }
        throw Error("cell " + cell + " is not closed");
    }
    throw Error("no cell " + cell + " in the library");
}

std::vector<std::string> list_cells(const std::string& library_text)
{
    std::vector<std::string> names;
    for (const auto& head : cell_heads(library_text)) names.push_back(head.name);
    return names;
}

std::vector<double> numbers_of(const Attribute& attribute)
{
    std::vector<double> numbers;
    for (const auto& value : attribute.values)
        for (const auto& part : split(value, ','))
            numbers.push_back(parse_number(part, attribute.name + " at line " + std::to_string(attribute.line)));
    return numbers;
}

}  // namespace omber::liberty
