// Characterisation of one cell at one corner
#pragma once

#include "arcs.hpp"
#include "blocks.hpp"
#include "capacitance.hpp"
#include "ngspice.hpp"
#include "records.hpp"
#include "screen.hpp"
#include "setup.hpp"
#include "three_state.hpp"

#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace chalk::characterise {

// Values of one table, [slew][load], in seconds
struct Table {
    std::vector<std::vector<double>> values;
};

// Tables of one sensitizing state of an input
struct StateResult {
    std::string output;
    std::string pin;
    std::size_t state = 0;
    std::string when;
    Sense sense = Sense::positive;
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

// One timing group as written: at each point the slowest of its states. A
// disable arc has one row over slew alone and no transition tables.
struct ArcResult {
    ArcPlan plan;
    std::vector<std::string> held_states;
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

// An arc left out of the library, and where to look
struct ArcFailure {
    std::string cell;
    std::string output;
    std::string pin;
    std::string when;
    std::string reason;
    std::string deck;
    std::string log;
    TimingType type = TimingType::combinational;

    // CELL OUTPUT from PIN, with its when if it has one and the timing type
    // of a three-state arc: "ebufn_2 Z from TE_B three_state_disable"
    std::string name() const;
};

// A pin written without capacitance, because a case of it failed
struct PinFailure {
    std::string pin;
    std::string reason;
};

struct CellResult {
    CellSpec spec;
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<StateResult> states;
    std::vector<ArcResult> arcs;
    std::vector<ArcFailure> failures;
    std::vector<PinFailure> capacitance_failures;
    std::vector<CapacitanceCase> cases;
    std::vector<PinCapacitance> pins;
    std::vector<ScreenReport> screens;
    double max_capacitance = 0;

    // Slew of the pin values and of the search for max_capacitance: the middle of the
    // geometric grid, which added slews leave in place
    double middle_slew = 0;
    double vdd = 0;
    int loads_added = 0;
    int slews_added = 0;
    int model_loads = 0;
    double analysis_seconds = 0;
    std::string folder;
};

// Measured edges of one transient, in seconds, farads and coulombs
struct EdgeResult {
    double delay = 0;
    double transition = 0;
    double charge = 0;
    double swing = 0;
    double capacitance = 0;
    double slew_charge = 0;
    double slew_swing = 0;
    double slew_capacitance = 0;
};

// Both input edges of one transient. driven tells which input edges move the
// output; an enable transient's disabling edge leaves it floating.
struct SwitchingResult {
    double slew = 0;
    double load = 0;
    std::string block;
    int point = 0;
    EdgeResult edge[2];
    bool driven[2] = {true, true};
};

// Axis on which a grid cell needs a midpoint, if any, and its worst error as a
// fraction of 5 % or 2 ps
enum class Split { none, slew, load };

struct CellVerdict {
    Split split = Split::none;
    double ratio = 0;
};

class CellRun {
public:
    CellRun(CellSpec spec, Condition condition, Thresholds thresholds, std::string decks, std::string folder);

    CellResult run();

private:
    // One sensitizing state of an input, the arc that holds it, and its runs.
    // An enable state has the level its output is driven to, and first_rises
    // tells where the output starts the first input edge.
    struct Probe {
        std::size_t pin = 0;
        std::size_t state = 0;
        std::size_t arc = 0;
        std::string when;
        bool negative = false;
        bool enable = false;
        bool level = false;
        bool first_rises = true;
        bool dropped = false;
        std::map<std::pair<std::size_t, double>, SwitchingResult> grid;
        std::vector<SwitchingResult> held;

        // Runs inside grid cells by slew and load, from which a split takes its new grid points
        std::map<std::pair<double, double>, SwitchingResult> inside;
    };

    // One state of a disable arc and its runs, one for each slew
    struct Disable {
        std::size_t pin = 0;
        std::size_t state = 0;
        std::size_t arc = 0;
        std::string when;
        bool level = false;
        std::vector<DisablePoint> points;
    };

    using Points = std::vector<std::pair<double, double>>;

    // Runs of one probe at both ends of a grid interval and at its midpoint
    struct Interval {
        const SwitchingResult* low = nullptr;
        const SwitchingResult* high = nullptr;
        const SwitchingResult* centre = nullptr;
    };

    CellSpec spec_;
    Condition condition_;
    Thresholds thresholds_;
    std::string decks_;
    std::string folder_;
    std::unique_ptr<Session> session_;
    int blocks_ = 0;
    std::vector<Probe> probes_;
    std::vector<Disable> disables_;
    std::vector<std::string> arc_failures_;
    std::vector<std::string> pin_failures_;

    // States in which the output floats, and its runs in each
    std::vector<State> disabled_;
    std::vector<std::vector<SwitchingResult>> output_runs_;
    std::string output_failure_;

    // Output transitions seen while searching for the largest load, for windows
    std::map<double, double> transition_by_load_;

    double ramp(double slew, bool rising) const;
    double window(double slew, double load) const;
    double settle_estimate(double load) const;
    std::vector<double> held_windows(const std::vector<double>& slews) const;

    void write_circuit();
    BlockSetup setup_for(std::size_t pin, const State& sides, const std::string& when, bool output_rises) const;
    Fields sweep_fields(const BlockSetup& setup, const std::vector<double>& slews,
                        const std::vector<double>& windows) const;
    std::string next_label(const std::string& kind, const std::string& pin, const std::string& when,
                           const std::string& purpose);

    bool three_state() const { return !spec_.three_state.empty(); }
    int edge_of(const Probe& probe, bool rising) const;
    void set_switch(bool closed);

    bool active(const Probe& probe) const;
    bool swept(const Probe& probe) const;
    void fail_arc(std::size_t arc, const std::string& reason);
    std::string pin_failure(std::size_t pin) const;

    std::optional<std::vector<SwitchingResult>> switching(const Probe& probe, const Points& points,
                                                          const std::vector<double>& windows,
                                                          const std::string& purpose);
    std::optional<std::vector<SwitchingResult>> enabling(const Probe& probe, const Points& points,
                                                         const std::vector<double>& windows,
                                                         const std::string& purpose);
    std::optional<std::vector<DisablePoint>> disabling(const Disable& disable, const std::vector<double>& slews);
    std::optional<std::vector<SwitchingResult>> held(const Probe& probe, const std::vector<double>& slews);
    void output_capacitance(const std::vector<double>& slews);
    std::optional<std::vector<SwitchingResult>> insensitive(std::size_t pin, std::size_t state,
                                                            const std::vector<double>& slews);
    std::vector<SwitchingResult> read_switching(const std::vector<Record>& records, const Points& points,
                                                const std::string& label, bool output_rises) const;
    std::vector<SwitchingResult> read_input_only(const std::vector<Record>& records,
                                                 const std::vector<double>& slews, const std::string& label,
                                                 bool clamped) const;

    double search_transition(double slew, double load, double window_now);
    double find_max_capacitance(double slew);
    void screen(CellResult& result);
    void run_dropped_at_middle(const CellResult& result);
    void sweep_grid(const std::vector<double>& slews, std::size_t rows, const std::vector<double>& loads,
                    const std::string& purpose);
    void sweep_disables(const std::vector<double>& slews);
    bool interval_misses(const std::map<std::size_t, Interval>& runs) const;
    void add_midpoint_loads(CellResult& result);
    Split cell_misses(const CellResult& result, std::size_t slew, std::size_t load) const;
    void add_cell_midpoints(CellResult& result);
    void assemble(CellResult& result, const std::vector<std::vector<std::vector<SwitchingResult>>>& free_runs);
};

// True when the written table, the slowest of the states at each point,
// misses its value at a midpoint: NEIGHBOURS holds each state's delay and
// transition at the two loads around it, CENTRES the same states at the
// midpoint. States with no transition table are judged on their delay.
bool midpoint_misses(const std::vector<StateTable>& neighbours, const std::vector<StateTable>& centres);

// Axis that a grid cell is split on, judged on the written table (the slowest
// state at each point) for a delay or a transition of either output edge.
// CORNERS holds each state at the cell's four corners [slew][load], EDGES at
// the slew midpoint on both loads [1][2], CENTRES at the cell's midpoint
// [1][1]; SLEW_SHARE and LOAD_SHARE place the midpoint in its intervals. A
// slew midpoint that misses counts for the slews. A centre that misses counts
// for the axis with the larger share of its error: the slews' share is the
// error of the slew midpoints interpolated to the centre's load, and the
// loads' share is the rest. The largest miss, as a fraction of its bound,
// gives the axis.
CellVerdict cell_split(const std::vector<StateTable>& corners, const std::vector<StateTable>& edges,
                       const std::vector<StateTable>& centres, double slew_share, double load_share);

// Row of the middle slew in the grid; an error when the grid lacks it
std::size_t middle_row(const CellResult& result);

// Library transition of a transient: the larger of its driven output edges
double library_transition(const SwitchingResult& result);

}  // namespace chalk::characterise
