// Error types
#pragma once

#include <stdexcept>
#include <string>

namespace omber {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

// A command line that omber cannot read: an unknown command or option, or a missing one
class UsageError : public Error {
public:
    explicit UsageError(const std::string& message) : Error(message) {}
};

}  // namespace omber
