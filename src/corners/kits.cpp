// Cell libraries of the kit
#include "corners/kits.hpp"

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
