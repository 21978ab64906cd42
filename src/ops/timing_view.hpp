// Timing view of three-state outputs
#pragma once

#include "liberty/tree.hpp"

#include <cstddef>
#include <string>

namespace chalk::ops {

struct TimingViewReport {
    std::size_t outputs = 0;
    std::size_t tables = 0;
    std::size_t ranges = 0;
};

// Rewrite every three-state output (a pin with three_state, or a pin of a
// bus or bundle that has it) for OpenSTA, which adds the driver's own
// capacitance to the load of the net it drives. Each table under such a pin
// whose template or own variables name total_output_net_capacitance gets
// that index written into itself, moved up by the pin's capacitance for the
// table's edge: rise_capacitance or fall_capacitance, else capacitance. A
// table that took the index from its template gets an explicit index_N, and
// the template is left alone. Values are not touched. The pin keeps
// capacitance, rise_capacitance and fall_capacitance and loses both ranges,
// because OpenSTA takes the upper end on max paths and the lower on min
// paths, and one index cannot match both. A pin without a capacitance for
// an edge throws naming cell and pin, and nothing changes when it throws.
TimingViewReport timing_view(liberty::Document& document);

// One-line account for the top of the written view
std::string timing_view_banner(const std::string& source);

} // namespace chalk::ops
