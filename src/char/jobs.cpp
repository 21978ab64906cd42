// Characterisation jobs for one kit and corner
#include "jobs.hpp"

#include "grid.hpp"
#include "kitlib.hpp"
#include "liberty/header.hpp"
#include "views.hpp"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

namespace chalk::characterise {

namespace {

// Guess the work of a cell from its truth table, to start the longest first
double estimated_work(const liberty::Node& library, const std::string& cell)
{
    const liberty::Node* group = library.find_group("cell", cell);
    if (!group)
        return 0;
    double inputs = 0;
    for (const auto* pin : group->groups("pin"))
        if (pin->find_attribute("direction") && pin->text("direction") == "input")
            ++inputs;
    return inputs * std::pow(2.0, inputs);
}

std::string fixed(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

}  // namespace

std::vector<std::string> read_cell_list(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read cell list " + path);
    std::vector<std::string> cells;
    std::string line;
    while (std::getline(in, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string name;
        std::string extra;
        if (!(words >> name))
            continue;
        if (words >> extra)
            throw std::runtime_error(path + ": one cell a line, not '" + line + "'");
        cells.push_back(name);
    }
    if (cells.empty())
        throw std::runtime_error(path + " lists no cell");
    return cells;
}

std::vector<JobReport> run_corner(const CornerRequest& request, const liberty::Document& kit_library,
                                  std::ostream& progress)
{
    const liberty::Node& library = kit_library.library();
    liberty::Header header = liberty::read_header(library);
    Thresholds thresholds = kit_thresholds(header);
    const KitCorner& corner = request.kit.corner(request.corner);
    Condition condition = kit_condition(header, request.corner, corner.section, request.kit.models);

    std::vector<JobReport> reports(request.cells.size());
    std::vector<size_t> order(request.cells.size());
    for (size_t index = 0; index < order.size(); ++index) {
        order[index] = index;
        reports[index].cell = request.cells[index];
    }
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        return estimated_work(library, request.cells[a]) > estimated_work(library, request.cells[b]);
    });

    std::mutex lock;
    std::atomic<size_t> next{0};
    size_t done = 0;
    auto worker = [&]() {
        for (size_t taken = next++; taken < order.size(); taken = next++) {
            JobReport& report = reports[order[taken]];
            auto started = std::chrono::steady_clock::now();
            std::string folder = request.out + "/" + report.cell;
            try {
                // Gather the cell's facts from the kit and the extracted netlist
                CellSpec spec = kit_cell(library, report.cell);
                spec.netlist = std::filesystem::absolute(request.netlists + "/" + report.cell + ".spice").string();
                spec.ports = subckt_ports(spec.netlist, report.cell);
                spec.area = lef_area(request.kit.lef, report.cell);

                std::filesystem::remove_all(folder);
                std::filesystem::create_directories(folder);
                CellRun run(spec, condition, thresholds, std::filesystem::absolute(request.decks).string(),
                            std::filesystem::absolute(folder).string());
                report.result = run.run();
            } catch (const std::exception& error) {
                report.error = error.what();
            }
            report.wall_seconds =
                std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

            // Report the job
            std::lock_guard<std::mutex> guard(lock);
            ++done;
            progress << "[" << done << "/" << order.size() << "] " << request.kit.name << " " << request.corner
                     << " " << report.cell << ": ";
            if (report.passed()) {
                const CellResult& result = report.result;
                size_t dropped = 0;
                for (const auto& screen : result.screens)
                    dropped += screen.outcome.dropped.size();
                progress << result.arcs.size() << " arcs, " << result.states.size() << " states swept, " << dropped
                         << " dropped, " << result.slews.size() << " slews (" << result.slews_added << " added) x "
                         << result.loads.size() << " loads (" << result.loads_added << " added), max_capacitance "
                         << fixed(result.max_capacitance * 1e12, 4) << " pF, analysis "
                         << fixed(result.analysis_seconds, 1) << " s, wall " << fixed(report.wall_seconds, 1)
                         << " s, " << result.model_loads << " model load";
                if (!result.failures.empty() || !result.capacitance_failures.empty())
                    progress << ", " << result.failures.size() << " arcs and " << result.capacitance_failures.size()
                             << " pin capacitances FAILED";
                progress << "\n";
                for (const auto& screen : result.screens)
                    progress << "    screen " << screen_text(screen) << "\n";
            } else {
                progress << "FAILED: " << report.error << "\n";
            }
            progress.flush();
        }
    };

    std::vector<std::thread> threads;
    int count = std::max(1, std::min<int>(request.workers, static_cast<int>(order.size())));
    for (int index = 0; index < count; ++index)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();
    return reports;
}

void write_capacitance(const std::vector<JobReport>& reports, const std::string& path)
{
    std::ofstream out(path);
    out << capacitance_header << "\n";
    for (const auto& report : reports) {
        if (!report.passed())
            continue;
        for (const auto& entry : report.result.cases) {
            out << report.cell << "," << entry.pin << "," << entry.when << "," << entry.edge << "," << entry.kind
                << "," << round_significant(entry.slew * 1e9) << "," << round_significant(entry.load * 1e12) << ","
                << round_significant(entry.charge * 1e15) << "," << round_significant(entry.swing) << ","
                << round_significant(entry.capacitance * 1e15) << "," << round_significant(entry.slew_charge * 1e15)
                << "," << round_significant(entry.slew_swing) << ","
                << round_significant(entry.slew_capacitance * 1e15) << "," << report.cell << "/ngspice.log "
                << entry.run << "\n";
        }
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

void write_pin_summary(const std::vector<JobReport>& reports, const std::string& path)
{
    std::ofstream out(path);
    out << "cell,pin,edge,when,switching_ff,held_ff,miller_ff,least_ff,greatest_ff\n";
    for (const auto& report : reports) {
        if (!report.passed())
            continue;
        for (const auto& pin : report.result.pins) {
            // Leave out a three-state output, which has no held case
            if (pin.output)
                continue;
            auto row = [&](const char* edge, const std::string& when, double switching, double held, double least,
                           double greatest) {
                out << report.cell << "," << pin.pin << "," << edge << "," << when << ","
                    << round_significant(switching * 1e15) << "," << round_significant(held * 1e15) << ","
                    << round_significant((switching - held) * 1e15) << "," << round_significant(least * 1e15)
                    << "," << round_significant(greatest * 1e15) << "\n";
            };
            row("rise", pin.rise_when, pin.rise, pin.rise_held, pin.rise_least, pin.rise_greatest);
            row("fall", pin.fall_when, pin.fall, pin.fall_held, pin.fall_least, pin.fall_greatest);
        }
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

void write_measurements(const std::vector<JobReport>& reports, double load_unit, const std::string& run,
                        const std::vector<std::string>& banner, const std::string& path)
{
    if (!(load_unit > 0))
        throw std::runtime_error("cannot write " + path + " without a capacitive_load_unit");

    // Round in the Liberty unit first, as build_library does, so that the
    // file and the written library agree digit for digit
    auto femtofarads = [&](double farads) {
        return round_significant(round_significant(farads / load_unit) * load_unit * 1e15);
    };

    std::ofstream out(path);
    for (const auto& line : banner)
        out << "# " << line << "\n";
    out << "cell,pin,attribute,value_ff,value2_ff,run\n";
    for (const auto& report : reports) {
        if (!report.passed())
            continue;
        for (const auto& pin : report.result.pins) {
            for (const auto& form : capacitance_forms(pin)) {
                out << report.cell << "," << pin.pin << "," << form.attribute << "," << femtofarads(form.value)
                    << ",";
                if (form.range)
                    out << femtofarads(form.value2);
                out << "," << run << "\n";
            }
        }
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace chalk::characterise
