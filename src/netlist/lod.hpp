// Length of diffusion measured on a cell's layout
#pragma once

#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace omber::netlist {

// A gate or diffusion rectangle of a Magic layout, in the layout's own units
struct LayoutRect {
    char polarity = 0;  // n or p
    bool gate = false;
    long x1 = 0, y1 = 0, x2 = 0, y2 = 0;
};

// Gate and diffusion rectangles of a .mag file; any other shape on those layers fails
std::vector<LayoutRect> read_layout_rects(const std::string& text, const std::string& source);

// A device of Magic's .ext file: a point inside its gate, its drawn size and its nets
struct ExtractedDevice {
    std::string model;
    long x = 0, y = 0;
    long length = 0, width = 0;  // layout units
    std::string gate, first, second;
    int line = 0;
};

std::vector<ExtractedDevice> read_ext_devices(const std::string& text, const std::string& source);

// sa and sb of one device in layout units: the distance from each gate edge to the end of its active strip,
// through any gate on the way, averaged over the width as BSIM4 averages 1 / (s + L/2)
struct DiffusionLength {
    double sa = 0, sb = 0;
};
DiffusionLength measure_diffusion(const std::vector<LayoutRect>& rects, const ExtractedDevice& device,
                                  const std::string& where);

// Give every device of an extracted subcircuit its sa and sb in microns, each netlist device matched to an
// extracted device of the same model, gate, source and drain nets and size. A device without a match fails
void add_diffusion_lengths(Subckt& subckt, const std::vector<LayoutRect>& rects,
                           const std::vector<ExtractedDevice>& devices, const std::string& where);

}  // namespace omber::netlist
