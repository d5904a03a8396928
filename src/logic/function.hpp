// Boolean functions in Liberty syntax
#pragma once

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace omber::logic {

using Assignment = std::map<std::string, bool>;

class Expression {
public:
    enum class Op { Constant, Variable, Not, And, Or, Xor };

    static std::shared_ptr<Expression> parse(const std::string& text);

    bool evaluate(const Assignment& values) const;

    Op op = Op::Constant;
    bool constant = false;
    std::string name;
    std::vector<std::shared_ptr<Expression>> operands;
};

// A when string as a full input vector: every input named exactly once, each as X or !X, joined by &
Assignment parse_when(const std::string& when, const std::vector<std::string>& inputs);
std::string format_when(const Assignment& state, const std::vector<std::string>& inputs);

// The same state as an SDF condition: A1 == 1'b1 && A2 == 1'b0
std::string format_sdf_cond(const Assignment& state, const std::vector<std::string>& inputs);

// Every vector of the inputs, the first input as the most significant bit
std::vector<Assignment> all_states(const std::vector<std::string>& inputs);

// The states that when strings name, checked to cover every vector of the pins that reachable accepts,
// each exactly once; a missing, unreachable or repeated state fails
std::vector<Assignment> covered_states(const std::vector<std::string>& whens, const std::vector<std::string>& pins,
                                       const std::function<bool(const Assignment&)>& reachable,
                                       const std::string& where);

enum class Sense { Positive, Negative, None };

struct SideState {
    Assignment others;  // every input but the related pin
    Sense sense = Sense::None;
};

// Side states in which toggling pin toggles the output, with the sense of each
std::vector<SideState> side_states(const Expression& function, const std::vector<std::string>& inputs,
                                   const std::string& pin);

}  // namespace omber::logic
