// Timed path file
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace chalk::path {

// A bad path file, as FILE:LINE: message
class PathError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A side input held at a constant level
struct Tie {
    std::string pin;
    bool level = false;
};

// One resistor from the driving pin to the next stage's entry pin, with half
// the capacitance at either end
struct Net {
    double resistance_ohm = 0;
    double capacitance_ff = 0;
};

// A cell of the path, named without the kit's prefix
struct Stage {
    std::string cell;
    std::string entry;
    std::string output;
    std::vector<Tie> ties;
    std::optional<Net> net;
    int line = 0;
};

struct PathFile {
    std::string file;
    double input_slew_ns = 0;
    double output_load_ff = 0;
    std::vector<Stage> stages;
};

// Read and check a path file: two stages or more, a net after every stage
// but the last, ties that name neither the entry nor the output pin
PathFile read_path_file(const std::string& file);

// Instance of stage INDEX (0 based): u1, u2, ...
std::string instance_name(std::size_t index);

// Net from stage INDEX to the next: n1, n2, ...
std::string net_name(std::size_t index);

// Ties as a when string, pins in file order: "!A2&B1&C1"
std::string ties_text(const std::vector<Tie>& ties);

}  // namespace chalk::path
