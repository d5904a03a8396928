// Model bins of the combined library
#pragma once

#include <map>
#include <string>
#include <vector>

namespace omber::deck {

// One .model card of a device subcircuit
struct ModelBin {
    std::string card;  // nshort_model.40
    std::string where;  // file and line
    double lmin = 0, lmax = 0, wmin = 0, wmax = 0;  // metres
    std::string lint, wint;  // as written
};

// Bins of every device subcircuit of a model file, in file order
std::map<std::string, std::vector<ModelBin>> read_bins(const std::string& text, const std::string& source);

// The bin that ngspice -n gives a device of length and width in metres. ngspice counts both bounds in, within a
// relative 1e-9, and in its default compatibility mode takes the last card of the file that holds the device,
// so a width on a shared edge goes to the later card
const ModelBin& pick_bin(const std::vector<ModelBin>& bins, double length, double width, const std::string& where);

// The card's lint with sw_polycd at zero, from the form constant - sw_polycd, and its wint from
// constant + sw_activecd; any other form is an error
double card_lint(const ModelBin& bin);
double card_wint(const ModelBin& bin);

// Section value of sw_polycd or sw_activecd in a parameters_fet_SECTION.spice file, written there as
// {A+corner_factor*B} with corner_factor 1 and the process Monte Carlo term switched off
double section_shift(const std::string& text, const std::string& name, const std::string& source);

}  // namespace omber::deck
