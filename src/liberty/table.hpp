// NLDM table view
#pragma once

#include "liberty/tree.hpp"

#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace chalk::liberty {

// A table group with its template resolved. Axis i has index indexes[i] and
// the template's variable_(i+1) in variables[i], empty when the template
// names none. rows holds the values strings in file order, so a two-axis
// table has one row for each point of index_1. A scalar table has no axes
// and one row of one value.
struct Table {
    const Node* group = nullptr;
    const Node* shape = nullptr;
    std::vector<std::string> variables;
    std::vector<std::vector<double>> indexes;
    std::vector<std::vector<double>> rows;
};

// Template of LIBRARY named NAME (any *_template group), null when absent
const Node* find_template(const Node& library, std::string_view name);

// A table that names a template its library does not define
class MissingTemplate : public Error {
public:
    using Error::Error;
};

// Read GROUP, a table inside LIBRARY. Each index is the table's own index_N,
// else the template's. A template that the library does not define throws
// MissingTemplate naming CELL and PIN, the cell and pin the table stands in.
Table read_table(const Node& library, const Node& group, std::string_view cell = {}, std::string_view pin = {});

// Value at SLEW and LOAD, each axis matched by its template variable
// (input_net_transition or input_transition_time for the slew,
// total_output_net_capacitance for the load). An argument that no axis uses
// is ignored. Interpolation and extension are those of bilinear().
double lookup(const Table& table, std::optional<double> slew, std::optional<double> load);

struct ArcFilter {
    std::optional<std::string> when;
    std::optional<std::string> timing_type;
    std::optional<std::string> timing_sense;
};

// The timing group of pin PIN of cell CELL whose related_pin names RELATED.
// Pins inside a bus or bundle count. An empty filter when picks the group
// without a when, and a group without timing_type is combinational. Several
// matches are an Error that lists each with its when, timing_type and
// timing_sense.
const Node& find_arc(const Node& library, std::string_view cell, std::string_view pin, std::string_view related,
                     const ArcFilter& filter = {});

// Table group KIND of a timing group, such as cell_rise
const Node& find_table(const Node& timing, std::string_view kind);

} // namespace chalk::liberty
