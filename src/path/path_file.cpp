// Timed path file
#include "path/path_file.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace chalk::path {

namespace {

[[noreturn]] void fail(const std::string& where, const std::string& message)
{
    throw PathError(where + ": " + message);
}

// Read a positive finite number, the whole field
double positive(const std::string& text, const std::string& what, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        fail(where, what + " is not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value))
        fail(where, what + " is not a number: '" + text + "'");
    if (!(value > 0))
        fail(where, what + " must be positive: " + text);
    return value;
}

std::vector<Tie> parse_ties(const std::string& text, const std::string& where)
{
    std::vector<Tie> ties;
    if (text == "-")
        return ties;
    std::set<std::string> seen;
    std::stringstream list(text);
    std::string item;
    while (std::getline(list, item, ',')) {
        auto equals = item.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 2 != item.size())
            fail(where, "tie '" + item + "' is not PIN=0 or PIN=1");
        char level = item.back();
        if (level != '0' && level != '1')
            fail(where, "tie '" + item + "' is not PIN=0 or PIN=1");
        Tie tie{item.substr(0, equals), level == '1'};
        if (!seen.insert(tie.pin).second)
            fail(where, "pin " + tie.pin + " is tied twice");
        ties.push_back(tie);
    }
    if (ties.empty() || text.back() == ',')
        fail(where, "ties '" + text + "' are not a list of PIN=0 or PIN=1");
    return ties;
}

} // namespace

PathFile read_path_file(const std::string& file)
{
    std::ifstream in(file);
    if (!in)
        throw PathError(file + ": cannot read the path file");

    PathFile path;
    path.file = file;
    bool have_slew = false;
    bool have_load = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = file + ":" + std::to_string(number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();

        // Skip comments and blank lines
        std::stringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields.front().front() == '#')
            continue;

        const std::string& key = fields.front();
        if (key == "input_slew_ns" || key == "output_load_ff") {
            if (fields.size() != 2)
                fail(where, key + " takes one value");
            bool& seen = key == "input_slew_ns" ? have_slew : have_load;
            if (seen)
                fail(where, key + " is given twice");
            seen = true;
            (key == "input_slew_ns" ? path.input_slew_ns : path.output_load_ff) = positive(fields[1], key, where);
            continue;
        }
        if (key != "stage")
            fail(where, "unknown line '" + key + "'; a line is input_slew_ns, output_load_ff or stage");

        // Read a stage: cell, entry, output, ties, then the net or two dashes
        if (fields.size() != 7)
            fail(where, "a stage has 6 fields after 'stage': cell entry output ties net_r_ohm net_c_ff");
        Stage stage;
        stage.line = number;
        stage.cell = fields[1];
        stage.entry = fields[2];
        stage.output = fields[3];
        stage.ties = parse_ties(fields[4], where);
        if (stage.entry == stage.output)
            fail(where, "the entry pin and the output are both " + stage.entry);
        for (const auto& tie : stage.ties)
            if (tie.pin == stage.entry || tie.pin == stage.output)
                fail(where, "tie " + tie.pin + " names the stage's entry or output pin");
        bool no_net = fields[5] == "-" && fields[6] == "-";
        if (!no_net) {
            if (fields[5] == "-" || fields[6] == "-")
                fail(where, "give both the net's R and C, or two dashes for the last stage");
            stage.net = Net{positive(fields[5], "net_r_ohm", where), positive(fields[6], "net_c_ff", where)};
        }
        path.stages.push_back(stage);
    }

    // Check the whole path
    if (!have_slew)
        throw PathError(file + ": input_slew_ns is missing");
    if (!have_load)
        throw PathError(file + ": output_load_ff is missing");
    if (path.stages.size() < 2)
        throw PathError(file + ": a path has two stages or more");
    for (std::size_t index = 0; index < path.stages.size(); ++index) {
        const Stage& stage = path.stages[index];
        std::string where = file + ":" + std::to_string(stage.line);
        bool last = index + 1 == path.stages.size();
        if (last && stage.net)
            fail(where, "the last stage drives the output load and has no net");
        if (!last && !stage.net)
            fail(where, "stage " + stage.cell + " needs a net to the next stage");
    }
    return path;
}

std::string instance_name(std::size_t index)
{
    return "u" + std::to_string(index + 1);
}

std::string net_name(std::size_t index)
{
    return "n" + std::to_string(index + 1);
}

std::string ties_text(const std::vector<Tie>& ties)
{
    std::string text;
    for (const auto& tie : ties)
        text += (text.empty() ? "" : "&") + std::string(tie.level ? "" : "!") + tie.pin;
    return text;
}

}  // namespace chalk::path
