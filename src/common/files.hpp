// File helpers
#pragma once

#include <string>
#include <vector>

namespace omber {

std::string read_file(const std::string& path);
// Plain or gzip, chosen by the file's magic bytes
std::string read_text_maybe_gz(const std::string& path);
// Read only up to the first occurrence of stop, which is not included
std::string read_prefix_maybe_gz(const std::string& path, const std::string& stop);
// Write through a temporary file and rename, so a failed run leaves the old file
void write_file_atomic(const std::string& path, const std::string& text);
bool file_exists(const std::string& path);
void make_directories(const std::string& path);
std::string sha256_hex(const std::string& data);
std::string getenv_or(const std::string& name, const std::string& fallback);
std::string require_env(const std::string& name);
// Run a shell command and return its standard output; throw on a non-zero exit
std::string run_capture(const std::string& command);
std::vector<std::string> glob_files(const std::string& pattern);

}  // namespace omber
