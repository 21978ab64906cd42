// Pin tables of a timed path
#pragma once

#include "path/path_file.hpp"

#include <string>
#include <vector>

namespace chalk::path {

enum class Edge { rise, fall };

const char* edge_name(Edge edge);

// Arrival and slew at one pin, relative to path_in
struct PinRow {
    Edge launch = Edge::rise;
    std::string pin;
    Edge edge = Edge::rise;
    double arrival_ns = 0;
    double slew_ns = 0;
    int line = 0;
};

// One timing arc of a stage as OpenSTA computed it. EDGE is the output
// edge and WHEN the arc's when text, "-" for an arc without one.
struct ArcRow {
    Edge launch = Edge::rise;
    std::string instance;
    std::string from;
    std::string to;
    Edge edge = Edge::rise;
    std::string when;
    double input_slew_ns = 0;
    double load_pf = 0;
    double delay_ns = 0;
    double slew_ns = 0;
    int line = 0;
};

struct WireRow {
    Edge launch = Edge::rise;
    std::string net;
    std::string driver;
    std::string load;
    double delay_ns = 0;
    double resistance_ohm = 0;
    double capacitance_ff = 0;
    double pin_pf = 0;
    int line = 0;
};

// Who wrote a table. An OpenSTA table ends with "path done", and an
// ngspice table holds pin lines alone.
enum class Producer { opensta, ngspice };

struct PinTable {
    std::string file;
    Producer producer = Producer::opensta;

    // First comment line, without its '#'
    std::string generator;

    std::vector<PinRow> pins;
    std::vector<ArcRow> arcs;
    std::vector<WireRow> wires;

    // Row of PIN for LAUNCH, null when the table has none
    const PinRow* find(Edge launch, const std::string& pin) const;

    // FILE:LINE
    std::string where(int line) const;
};

// Read a pin table. A line of any other form, a pin given twice for one
// launch, a number that is not finite, an unknown launch or edge, and a
// missing "path done" in an OpenSTA table throw PathError as FILE:LINE.
PinTable read_pin_table(const std::string& file, Producer producer);

}  // namespace chalk::path
