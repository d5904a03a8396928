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
// Combined device models, for timing, capacitance and the variability model
std::string model_library();

// Device models of one deck: the combined library at a section, or one of the kit's leakage corners
struct ModelSource {
    std::string family;  // combined, leakage_corner
    std::string name;    // tt, tt_mm, ss; tt_leak or leak
    std::string file;    // absolute path under PDK_ROOT

    // Deck lines that load the models once
    std::string deck_lines() const;
    // What a title line, header comment or report names: the file and the section or corner
    std::string description() const;
};

ModelSource combined_models(const std::string& section);
// The leakage corner that the kit's tables of a section follow: tt_leak for tt, leak for ss and ff
ModelSource leakage_corner_models(const std::string& section);
LibraryInfo library_info(const std::string& key);
const std::vector<std::string>& library_keys();
std::string full_cell_name(const LibraryInfo& library, const std::string& cell);

}  // namespace omber
