// Test helpers
#pragma once

#include <cstdlib>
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
