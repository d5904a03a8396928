// Second simulation of sigma
#pragma once

#include <string>
#include <vector>

#include "common/args.hpp"
#include "common/tsv.hpp"
#include "deck/decks.hpp"
#include "logic/function.hpp"

namespace omber::check {

// The bound lies halfway, in log terms, between agreement and a factor of 2 either way
constexpr double sigma_ratio_low = 0.70710678118654752;
constexpr double sigma_ratio_high = 1.4142135623730950;

struct SigmaDeck {
    deck::CellSetup setup;
    std::string state_name;
    logic::Assignment state;
    double temperature = 0;
    long copies = 0;
    long seed = 0;
};

std::string sigma_deck(const SigmaDeck& deck);

// log10 leakage of each copy, from the supply side of its own VPWR and VPB
std::vector<double> copy_log10_leakage(const Tsv& results, double supply, long copies, const std::string& source);

// Sampling standard error of a sample sigma, relative to sigma
double sigma_standard_error(size_t count);

// Model sigma over the copies' sigma, which passes within the bound; a collapse on either side fails
double sigma_ratio(double model_sigma, double copies_sigma);
bool sigma_ratio_within(double ratio);

int sigma_deck_command(const Args& args);
int sigma_compare_command(const Args& args);

}  // namespace omber::check
