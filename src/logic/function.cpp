// Boolean functions in Liberty syntax
#include "logic/function.hpp"

#include <algorithm>
#include <cctype>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::logic {

namespace {

class FunctionParser {
public:
    explicit FunctionParser(const std::string& text) : text_(text) {}

    std::shared_ptr<Expression> parse()
    {
        auto expression = parse_or();
        skip();
        if (position_ != text_.size()) fail("unexpected text");
        return expression;
    }

private:
    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error("function '" + text_ + "': " + message + " at character " + std::to_string(position_ + 1));
    }

    static std::shared_ptr<Expression> make(Expression::Op op, std::vector<std::shared_ptr<Expression>> operands)
    {
        auto expression = std::make_shared<Expression>();
        expression->op = op;
        expression->operands = std::move(operands);
        return expression;
    }

    std::shared_ptr<Expression> parse_or()
    {
        std::vector<std::shared_ptr<Expression>> terms{parse_xor()};
        for (;;) {
            skip();
            if (position_ < text_.size() && (text_[position_] == '|' || text_[position_] == '+')) {
                ++position_;
                terms.push_back(parse_xor());
            } else {
                break;
            }
        }
        return terms.size() == 1 ? terms.front() : make(Expression::Op::Or, terms);
    }

    std::shared_ptr<Expression> parse_xor()
    {
        auto left = parse_and();
        for (;;) {
            skip();
            if (position_ < text_.size() && text_[position_] == '^') {
                ++position_;
                left = make(Expression::Op::Xor, {left, parse_and()});
            } else {
                break;
            }
        }
        return left;
    }

    bool starts_factor()
    {
        skip();
        if (position_ >= text_.size()) return false;
        const char c = text_[position_];
        return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    std::shared_ptr<Expression> parse_and()
    {
        std::vector<std::shared_ptr<Expression>> factors{parse_unary()};
        for (;;) {
            skip();
            if (position_ < text_.size() && (text_[position_] == '&' || text_[position_] == '*')) {
                ++position_;
                factors.push_back(parse_unary());
            } else if (starts_factor()) {
                // Juxtaposition is AND in Liberty
                factors.push_back(parse_unary());
            } else {
                break;
            }
        }
        return factors.size() == 1 ? factors.front() : make(Expression::Op::And, factors);
    }

    std::shared_ptr<Expression> parse_unary()
    {
        skip();
        if (position_ < text_.size() && text_[position_] == '!') {
            ++position_;
            return make(Expression::Op::Not, {parse_unary()});
        }
        auto operand = parse_primary();
        for (;;) {
            skip();
            if (position_ < text_.size() && text_[position_] == '\'') {
                ++position_;
                operand = make(Expression::Op::Not, {operand});
            } else {
                break;
            }
        }
        return operand;
    }

    std::shared_ptr<Expression> parse_primary()
    {
        skip();
        if (position_ >= text_.size()) fail("missing operand");
        if (text_[position_] == '(') {
            ++position_;
            auto inner = parse_or();
            skip();
            if (position_ >= text_.size() || text_[position_] != ')') fail("missing ')'");
            ++position_;
            return inner;
        }
        std::string word;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            word.push_back(text_[position_++]);
        if (word.empty()) fail("expected a pin name");
        auto expression = std::make_shared<Expression>();
        if (word == "0" || word == "1") {
            expression->op = Expression::Op::Constant;
            expression->constant = word == "1";
        } else {
            if (std::isdigit(static_cast<unsigned char>(word[0]))) fail("bad pin name '" + word + "'");
            expression->op = Expression::Op::Variable;
            expression->name = word;
        }
        return expression;
    }

    std::string text_;
    size_t position_ = 0;
};

}  // namespace

std::shared_ptr<Expression> Expression::parse(const std::string& text)
{
    if (trim(text).empty()) throw Error("empty function");
    return FunctionParser(text).parse();
}

bool Expression::evaluate(const Assignment& values) const
{
    switch (op) {
    case Op::Constant: return constant;
    case Op::Variable: {
        const auto found = values.find(name);
        if (found == values.end()) throw Error("no value for pin " + name);
        return found->second;
    }
    case Op::Not: return !operands.front()->evaluate(values);
    case Op::And:
        for (const auto& operand : operands)
            if (!operand->evaluate(values)) return false;
        return true;
    case Op::Or:
        for (const auto& operand : operands)
            if (operand->evaluate(values)) return true;
        return false;
    case Op::Xor: return operands[0]->evaluate(values) != operands[1]->evaluate(values);
    }
    return false;
}

Assignment parse_when(const std::string& when, const std::vector<std::string>& inputs)
{
    Assignment state;
    for (const std::string& raw : split(when, '&')) {
        std::string literal = trim(raw);
        bool value = true;
        if (starts_with(literal, "!")) {
            value = false;
            literal = trim(literal.substr(1));
        }
        if (literal.empty()) throw Error("when '" + when + "': empty literal");
        for (char c : literal)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                throw Error("when '" + when + "': bad literal '" + literal + "'");
        if (std::find(inputs.begin(), inputs.end(), literal) == inputs.end())
            throw Error("when '" + when + "': '" + literal + "' is not an input");
        if (!state.emplace(literal, value).second) throw Error("when '" + when + "': '" + literal + "' twice");
    }
    if (state.size() != inputs.size())
        throw Error("when '" + when + "' names " + std::to_string(state.size()) + " of " +
                    std::to_string(inputs.size()) + " inputs");
    return state;
}

std::string format_when(const Assignment& state, const std::vector<std::string>& inputs)
{
    std::vector<std::string> literals;
    for (const auto& input : inputs) {
        const auto found = state.find(input);
        if (found == state.end()) throw Error("state has no value for " + input);
        literals.push_back((found->second ? "" : "!") + input);
    }
    return join(literals, "&");
}

std::string format_sdf_cond(const Assignment& state, const std::vector<std::string>& inputs)
{
    std::vector<std::string> terms;
    for (const auto& input : inputs) {
        const auto found = state.find(input);
        if (found == state.end()) continue;
        terms.push_back(input + (found->second ? " == 1'b1" : " == 1'b0"));
    }
    if (terms.size() != state.size()) throw Error("state names a pin that is not an input");
    return join(terms, " && ");
}

std::vector<Assignment> all_states(const std::vector<std::string>& inputs)
{
    std::vector<Assignment> states;
    const size_t count = size_t{1} << inputs.size();
    for (size_t code = 0; code < count; ++code) {
        Assignment state;
        for (size_t i = 0; i < inputs.size(); ++i)
            state[inputs[i]] = (code >> (inputs.size() - 1 - i)) & 1;
        states.push_back(state);
    }
    return states;
}

std::vector<SideState> side_states(const Expression& function, const std::vector<std::string>& inputs,
                                   const std::string& pin)
{
    std::vector<std::string> others;
    for (const auto& input : inputs)
        if (input != pin) others.push_back(input);
    if (others.size() + 1 != inputs.size()) throw Error("pin " + pin + " is not an input");

    std::vector<SideState> result;
    for (const auto& state : all_states(others)) {
        Assignment low = state, high = state;
        low[pin] = false;
        high[pin] = true;
        const bool out_low = function.evaluate(low);
        const bool out_high = function.evaluate(high);
        if (out_low == out_high) continue;
        result.push_back({state, out_high ? Sense::Positive : Sense::Negative});
    }
    return result;
}

std::vector<Assignment> covered_states(const std::vector<std::string>& whens, const std::vector<std::string>& pins,
                                       const std::function<bool(const Assignment&)>& reachable,
                                       const std::string& where)
{
    if (whens.empty()) throw Error(where + ": no states");
    std::vector<Assignment> states;
    std::set<Assignment> seen;
    for (const auto& when : whens) {
        const auto state = parse_when(when, pins);
        if (!seen.insert(state).second) throw Error(where + ": state " + when + " is listed twice");
        if (!reachable(state)) throw Error(where + ": state " + when + " cannot occur");
        states.push_back(state);
    }
    std::vector<std::string> missing;
    for (const auto& state : all_states(pins))
        if (reachable(state) && !seen.count(state)) missing.push_back(format_when(state, pins));
    if (!missing.empty()) throw Error(where + ": no state for " + join(missing, ", "));
    return states;
}

}  // namespace omber::logic
