// Cell libraries of the kit
#pragma once

#include <string>
#include <vector>

namespace omber {

struct LibraryInfo {
    std::string key;           // hd, hdll
    std::string prefix;        // sky130_fd_sc_hd
    std::string liberty_glob;  // shipped corner files
    std::string netlist;       // kit SPICE (hd) or CDL (hdll)
    std::string netlist_format;  // spice, cdl
    std::string layout_dir;    // .mag folder, empty where the kit has none
    std::string lef;
};

std::string pdk_root();
// Combined device models that every deck loads
std::string model_library();
LibraryInfo library_info(const std::string& key);
const std::vector<std::string>& library_keys();
std::string full_cell_name(const LibraryInfo& library, const std::string& cell);

}  // namespace omber
