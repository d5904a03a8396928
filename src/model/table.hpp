// Variability model table
#pragma once

#include <string>
#include <vector>

#include "common/tsv.hpp"
#include "model/variability.hpp"

namespace omber::model {

struct Identity {
    std::string library;  // hd, hdll
    std::string kind;     // plain, extracted
    std::string cell;     // full kit name
    std::string section;  // tt, ss
    double supply = 0;
};

struct ModelRow : LeakageFigures {
    Identity identity;

    double dl_nm() const { return 2 * dpoly_nm; }
    double dw_nm() const { return -2 * dactive_nm + 0.0; }  // never -0
};

// tt_1v80 into section and supply
Identity parse_condition(const std::string& condition);
// The kit's full cell name of a short one, as sky130_fd_sc_LIB__CELL
std::string full_cell(const std::string& library, const std::string& cell);

std::vector<ModelRow> model_rows(const Identity& identity, const std::vector<Statistics>& statistics);

// The distinct values of one figure over the rows, rising, such as the grid's dpoly axis
std::vector<double> axis_values(const std::vector<ModelRow>& rows, double LeakageFigures::*field);

const std::vector<std::string>& model_columns();
Tsv model_table(const std::vector<ModelRow>& rows);
// Every column must be present and every figure a finite number
std::vector<ModelRow> read_model_table(const Tsv& table, const std::string& source);

}  // namespace omber::model
