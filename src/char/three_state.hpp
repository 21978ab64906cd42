// Three-state output timing
#pragma once

#include "records.hpp"
#include "setup.hpp"

#include <string>
#include <utility>
#include <vector>

namespace chalk::characterise {

// Pull resistor on a disabled output, to the rail opposite its driven level.
// The pull-up of ebufn_2 is about 4.5 kohm at tt, so 200 kohm leaves the
// driven output 2.2 % (hd) to 2.5 % (hdll) off its rail, under half of
// rail_fraction; a smaller resistor fails that check, and a larger one makes
// the disable longer still.
constexpr double pull_resistance = 200e3;

// The driven output must lie within this fraction of the swing of its rail
// at the start of the disabling edge
constexpr double rail_fraction = 0.05;

// The disable ends when the output has moved this fraction of the swing away
// from its driven rail
constexpr double disable_fraction = 0.1;

// Capacitance allowed for the output pin itself when sizing the disable
// window, several times the kits' 2.754 fF on hd ebufn_2 Z
constexpr double output_allowance = 10e-15;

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

// Stop time of a disable transient after its ramp starts. Once the driver is
// off, the pull moves the output disable_fraction of the swing in
// R (C_load + C_out) ln(1 / (1 - disable_fraction)), with C_out taken as
// output_allowance. The window is the ramp, 0.2 ns for the driver to turn
// off, and twice that time.
double disable_window(double ramp, double load);

// Fields of a disable record, and of an enable record
extern const std::vector<std::string> disable_names;
extern const std::vector<std::string> enable_names;

// One disable point: delay from the input's threshold crossing to the move
// off the rail, and the output's level at the edge's start, in seconds and volts
struct DisablePoint {
    double slew = 0;
    double load = 0;
    double delay = 0;
    double level = 0;
    std::string block;
    int point = 0;
};

// Read the disable records of one state, one for each of POINTS (slew, load).
// DRIVEN_HIGH is the output's level while enabled. An output further than
// rail_fraction of the swing from that rail at the edge's start, or a
// crossing out of order or outside the window, is an error that names the
// value and the point.
std::vector<DisablePoint> read_disable(const std::vector<Record>& records,
                                       const std::vector<std::pair<double, double>>& points,
                                       const std::string& label, bool driven_high, double vdd);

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
