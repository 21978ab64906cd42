// Timed path against ngspice
#pragma once

#include "liberty/tree.hpp"
#include "path/path_file.hpp"
#include "path/pin_table.hpp"

#include <optional>
#include <string>
#include <vector>

namespace chalk::path {

// Path delay error allowed against ngspice, as a fraction
constexpr double path_limit = 0.10;

// Arrival difference allowed between the SDF and the SPEF run
constexpr double sdf_limit_ns = 0.0001;

// Slew difference from the enabled arc that is reported, as a fraction
constexpr double slew_limit = 0.05;

struct JudgeRequest {
    const PathFile* path = nullptr;
    std::string kit;
    const liberty::Node* library = nullptr;
    std::string library_file;
    const PinTable* opensta = nullptr;
    const PinTable* sdf = nullptr;
    const PinTable* ngspice = nullptr;

    // OpenSTA on the kit's own library, null when not given
    const PinTable* kit_opensta = nullptr;
};

struct StageFigures {
    std::string instance;
    std::string cell;
    std::string entry;
    std::string output;
    Edge entry_edge = Edge::rise;
    Edge output_edge = Edge::rise;
    double opensta_delay_ns = 0;
    double ngspice_delay_ns = 0;
    double opensta_slew_ns = 0;
    double ngspice_slew_ns = 0;

    // Net to the next stage, none after the last
    std::optional<double> opensta_wire_ns;
    std::optional<double> ngspice_wire_ns;

    std::optional<double> kit_delay_ns;
};

// Next stage's delay from the library at two input slews, both at the load
// of its own enabled arc line
struct SlewEffect {
    std::string instance;
    std::string cell;
    std::string when;
    std::string table;
    double load_pf = 0;
    double delay_at_opensta_ns = 0;
    double delay_at_arc_ns = 0;

    double effect_ns() const { return delay_at_opensta_ns - delay_at_arc_ns; }
};

// A stage output whose OpenSTA slew is off the enabled arc's by more than slew_limit
struct SlewFinding {
    std::string instance;
    std::string cell;
    std::string when;
    double opensta_slew_ns = 0;
    double arc_slew_ns = 0;

    // None on the last stage
    std::optional<SlewEffect> effect;

    double difference() const { return (opensta_slew_ns - arc_slew_ns) / arc_slew_ns; }
};

struct LaunchJudgement {
    Edge launch = Edge::rise;
    std::vector<StageFigures> stages;
    double opensta_path_ns = 0;
    double ngspice_path_ns = 0;
    std::optional<double> kit_path_ns;
    double sdf_worst_ns = 0;
    std::string sdf_worst_pin;
    std::vector<SlewFinding> slew_findings;

    double path_error() const { return (opensta_path_ns - ngspice_path_ns) / ngspice_path_ns; }
    bool path_within() const;
    bool sdf_within() const;
};

struct Judgement {
    std::vector<LaunchJudgement> launches;

    // Launch with the largest SDF difference, null when there is none
    const LaunchJudgement* sdf_worst() const;

    bool passed() const;
};

// Check that the tables fit the path and the library holds every cell:
// every pin and arc line names a pin of the path, every pin has a row in
// every table for both launches, the edges agree between the tables, and
// path_in arrives at 0. A miss throws PathError.
void check_request(const JudgeRequest& request);

// Figures of one launch. Missing or contradictory data throws PathError, and
// a library that cannot give a table throws liberty::Error.
LaunchJudgement judge_launch(const JudgeRequest& request, Edge launch);

// Both launches, after check_request
Judgement judge_path(const JudgeRequest& request);

// Arc line that the stage's ties enable: its when, read as a conjunction of
// literals, equals the ties, or it is the stage's single arc without a when.
// None or several throw PathError naming the stage.
const ArcRow& enabled_arc(const PinTable& table, const PathFile& path, std::size_t index, Edge launch);

// Library cell of a path cell: KIT__CELL, or a name ending in _KIT__CELL
// (kit hd finds sky130_fd_sc_hd__inv_8). None or several throw PathError.
std::string library_cell(const liberty::Node& library, const std::string& kit, const std::string& cell);

// Markdown section, from a "##" heading that names the kit
std::string judgement_section(const JudgeRequest& request, const Judgement& judgement);

// Verdict lines for stdout
std::string launch_verdict(const std::string& kit, const LaunchJudgement& launch);
std::string sdf_verdict(const std::string& kit, const Judgement& judgement);
std::string slew_verdict(const std::string& kit, const Judgement& judgement);

}  // namespace chalk::path
