// Test helpers
#pragma once

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "common/error.hpp"

inline std::string case_path(const std::string& name)
{
    return std::string(OMBER_SOURCE_DIR) + "/tests/cases/" + name;
}

// Kit tests need the kit; a missing PDK_ROOT fails them rather than skipping them
inline std::string pdk_root_for_tests()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw omber::Error("PDK_ROOT is not set, so the kit tests cannot run");
    return root;
}

// A path under the temporary folder that carries this process's id, so that two test runs on one machine never
// share a scratch folder
inline std::filesystem::path scratch_path(const std::string& name)
{
    return std::filesystem::temp_directory_path() / (name + "_" + std::to_string(getpid()));
}
