// Netlist, constraints, parasitics and deck of the path
#pragma once

#include "path/measure.hpp"
#include "path/path_file.hpp"

#include <string>
#include <vector>

namespace chalk::path {

class WriteError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct WriteRequest {
    std::string path_file;
    std::string kit_file;
    std::string library;
    std::string netlists;
    std::string folder;
    std::string corner = "tt";

    // Write a stage whose ties sensitize a no-when arc that lists no states
};

struct WriteResult {
    std::vector<std::string> files;
    double rise_launch = 0;
    double fall_launch = 0;
    double stop = 0;
};

// Write path.v, path.sdc, path.spef and path.cir into the folder
WriteResult write_path(const WriteRequest& request);

}  // namespace chalk::path
