// Three-state output timing
#pragma once

#include "records.hpp"
#include "setup.hpp"

#include <string>
#include <utility>
#include <vector>

namespace chalk::characterise {

// A source holds a disabling output this fraction of the swing off the rail
// it is driven to, so that the driver delivers a current into it. The load
// plays no part while the output is held.
constexpr double hold_fraction = 0.1;

// The disable ends when the current into the held output has fallen to this
// fraction of its value before the edge, and stays there to the window's end
constexpr double current_fraction = 0.1;

// Time the driver gets to turn off after the disabling ramp ends, and the
// longest time step of a disable transient. The current falls within tens of
// picoseconds of the input threshold, so the step is kept short at every slew.
constexpr double disable_margin = 1e-9;
constexpr double disable_step_limit = 2e-12;

// Times of the enable sweep: the release switch closes this long after the
// disabling ramp ends, so that the driver is off, and holds the output at
// the far rail for hold_time before it opens. The enable delay grows with the
// time the output has sat at the far rail, because the inner node between
// the output transistors discharges slowly through the transistor that the
// data input turns on (hdll ebufn_2 A high, 85.6 ps slew, 1.59 fF: 88.0 ps
// after 0.1 ns, 92.4 ps after 1.5 ns, 94.3 ps after 10 ns, 97.7 ps from the
// operating point). Sign-off's arcs check holds its output about 1.5 ns.
constexpr double off_time = 0.1e-9;
constexpr double hold_time = 1.5e-9;

// Stop time of a disable transient after its ramp starts
double disable_window(double ramp);

// Fields of a disable record, and of an enable record
extern const std::vector<std::string> disable_names;
extern const std::vector<std::string> enable_names;

// One disable point: delay from the input's threshold crossing until the
// current into the held output has fallen to current_fraction of its value
// before the edge, in seconds, and that value in amperes. The delay is negative
// where the driver is off before the input reaches its threshold.
struct DisablePoint {
    double slew = 0;
    double delay = 0;
    double current = 0;
    std::string block;
    int point = 0;
};

// Read the disable records of one state, one for each of SLEWS. DRIVEN_HIGH is
// the output's level while enabled, so the driver sources current into the
// held output when it is high and sinks it when low. A current of the wrong
// sign before the edge, a crossing outside its ramp or window, or a current
// still above current_fraction at the window's end is an error that names the
// point.
std::vector<DisablePoint> read_disable(const std::vector<Record>& records, const std::vector<double>& slews,
                                       const std::string& label, bool driven_high);

// Delays of one disable state over slew, and the level its output was driven to
struct DisableState {
    std::string when;
    bool driven_high = false;
    std::vector<double> delays;
};

// Tables of a disable arc over slew. cell_rise is 0 to Z, from the states
// driven low, and cell_fall 1 to Z, from those driven high; at each slew the
// latest of the states is taken. An edge that no state gives, or delay lists
// of different lengths, is an error.
struct DisableTables {
    std::vector<double> rise;
    std::vector<double> fall;
};
DisableTables disable_tables(const std::vector<DisableState>& states);

// Delay and transition of the enabling edge of one enable record, in seconds.
// The output must start within the settling fraction of the far rail, cross
// inside the window and settle at DRIVEN_HIGH's rail, else an error.
struct EnableEdge {
    double delay = 0;
    double transition = 0;
};
EnableEdge read_enable_edge(const Record& record, bool driven_high, double vdd, const Thresholds& thresholds,
                            double settle_fraction);

}  // namespace chalk::characterise
