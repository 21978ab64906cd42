// Path measurements and the pin table
#pragma once

#include "liberty/tree.hpp"
#include "path/path_file.hpp"
#include "path/ties.hpp"

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace chalk::path {

// A missing, failed or garbled measurement, or a log that cannot be read
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The edge at path_in that starts each launch, in deck order
const std::array<std::string, 2> launches = {"rise", "fall"};

// Word that starts the deck's echo of a launch window: "path_launch rise START STOP"
extern const std::string launch_tag;

// A timed pin of the path, in path order
struct PathPin {
    std::string name;
    std::string node;
    bool output = false;
    bool inverted = false;

    // Edge at this pin in a launch
    std::string edge(const std::string& launch) const;
};

// path_in, then each stage's entry and output pins
std::vector<PathPin> path_pins(const PathFile& path, const std::vector<StageCell>& cells);

// Deck node of a net's driving and loaded ends
std::string driver_node(std::size_t net);
std::string load_node(std::size_t net);

// Lower-case meas name of pin PIN in a launch, for the delay threshold
// (delay) or a slew threshold (low, high). Each is the time from the launch.
std::string measure_name(const std::string& launch, std::size_t pin, const std::string& level);

// Kit prefix that names every stage's cell in the library, found by suffix
std::string find_prefix(const liberty::Node& library, const PathFile& path);

struct MeasuredPin {
    std::string launch;
    std::string pin;
    std::string edge;
    double arrival_ns = 0;
    double slew_ns = 0;
};

// Turn ngspice's printout of the path deck into rows, one for each launch
// and pin. DERATE is the library's slew_derate_from_library.
std::vector<MeasuredPin> read_pin_rows(const std::string& log, const std::vector<PathPin>& pins, double derate);

// Pin table text, first line naming its generator
std::string pin_table_text(const std::vector<MeasuredPin>& rows, const std::string& generator);

}  // namespace chalk::path
