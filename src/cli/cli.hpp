// Command table and dispatch
#pragma once

#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

#include "common/args.hpp"

namespace omber::cli {

struct Option {
    std::string name;
    std::string value;  // placeholder shown in the usage line; empty for a flag
    bool required = false;
};

struct Command {
    std::vector<std::string> words;  // deck leakage
    std::vector<Option> options;
    std::string positional;          // RUN_DIR, CELL_FILE...; empty where none is taken
    std::string summary;
    std::function<int(const Args&)> run;
};

// Exit statuses
constexpr int exit_done = 0;
constexpr int exit_failed = 1;
constexpr int exit_usage = 2;
constexpr int exit_cache_miss = 3;
constexpr int exit_nothing_to_run = 4;

const std::vector<Command>& commands();

// One command's usage line, with every option it accepts
std::string usage_line(const Command& command);
// Every command and the exit statuses
std::string usage();

// Arguments after a command's words, read against its options; throws UsageError
Args parse_arguments(const Command& command, const std::vector<std::string>& rest);

// Run a command line (without the program name); errors go to err with the matching exit status
int run(const std::vector<std::string>& words, std::ostream& out, std::ostream& err);

}  // namespace omber::cli
