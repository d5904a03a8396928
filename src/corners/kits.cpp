// Cell libraries of the kit
#include "corners/kits.hpp"

#include <algorithm>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace omber {

std::string pdk_root()
{
    return require_env("PDK_ROOT");
}

std::string model_library()
{
    return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

std::string ModelSource::deck_lines() const
{
    if (family == "combined") return ".lib \"" + file + "\" " + name;
    if (family == "leakage_corner")
        // The corner files include their model files by relative path and take the switches as parameters
        return ".param mc_mm_switch=0 mc_pr_switch=0\n.include \"" + file + "\"";
    throw Error("unknown model family '" + family + "'");
}

std::string ModelSource::description() const
{
    const std::string root = pdk_root() + "/";
    const std::string shown = starts_with(file, root) ? file.substr(root.size()) : file;
    return family == "combined" ? shown + ", section " + name : shown + " (" + name + ")";
}

ModelSource combined_models(const std::string& section)
{
    static const std::vector<std::string> sections = {"tt", "ss", "ff", "tt_mm", "ss_mm", "ff_mm"};
    if (std::find(sections.begin(), sections.end(), section) == sections.end())
        throw Error("no combined-library section for '" + section + "'");
    return {"combined", section, model_library()};
}

ModelSource leakage_corner_models(const std::string& section)
{
    const std::string corners = pdk_root() + "/sky130A/libs.tech/ngspice/corners/";
    if (section == "tt") return {"leakage_corner", "tt_leak", corners + "tt/leak.spice"};
    if (section == "ss" || section == "ff") return {"leakage_corner", "leak", corners + "leak.spice"};
    throw Error("no leakage model corner for section '" + section + "' (known: tt, ss, ff)");
}

const std::vector<std::string>& library_keys()
{
    static const std::vector<std::string> keys = {"hd", "hdll"};
    return keys;
}

LibraryInfo library_info(const std::string& key)
{
    const std::string root = pdk_root();
    LibraryInfo info;
    info.key = key;
    if (key == "hd") {
        const std::string base = root + "/sky130A/libs.ref/sky130_fd_sc_hd";
        info.prefix = "sky130_fd_sc_hd";
        info.liberty_glob = base + "/lib/sky130_fd_sc_hd__*.lib";
        info.netlist = base + "/spice/sky130_fd_sc_hd.spice";
        info.netlist_format = "spice";
        info.layout_dir = base + "/mag";
        info.lef = base + "/lef/sky130_fd_sc_hd.lef";
    } else if (key == "hdll") {
        const std::string base = root + "/sky130_fd_sc_hdll";
        info.prefix = "sky130_fd_sc_hdll";
        info.liberty_glob = base + "/nldm/sky130_fd_sc_hdll__*.lib.gz";
        info.netlist = base + "/cdl/sky130_fd_sc_hdll.cdl";
        info.netlist_format = "cdl";
        info.lef = base + "/lef/sky130_fd_sc_hdll_merged.lef";
    } else {
        throw Error("unknown library '" + key + "' (known: " + join(library_keys(), ", ") + ")");
    }
    return info;
}

std::string full_cell_name(const LibraryInfo& library, const std::string& cell)
{
    return starts_with(cell, library.prefix + "__") ? cell : library.prefix + "__" + cell;
}

}  // namespace omber
