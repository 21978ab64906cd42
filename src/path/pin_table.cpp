// Pin tables of a timed path
#include "path/pin_table.hpp"

#include "liberty/tree.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <utility>

namespace chalk::path {

namespace {

[[noreturn]] void fail(const std::string& where, const std::string& message)
{
    throw PathError(where + ": " + message);
}

Edge parse_edge(const std::string& text, const std::string& what, const std::string& where)
{
    if (text == "rise")
        return Edge::rise;
    if (text == "fall")
        return Edge::fall;
    fail(where, "unknown " + what + " '" + text + "'; it is rise or fall");
}

double finite(const std::string& text, const std::string& what, const std::string& where)
{
    auto value = liberty::parse_number(text);
    if (!value || !std::isfinite(*value))
        fail(where, what + " is not a finite number: '" + text + "'");
    return *value;
}

double not_negative(const std::string& text, const std::string& what, const std::string& where)
{
    double value = finite(text, what, where);
    if (value < 0)
        fail(where, what + " is negative: " + text);
    return value;
}

std::string line_forms(Producer producer)
{
    if (producer == Producer::ngspice)
        return "an ngspice table holds comments and pin lines";
    return "a line is a comment, pin, arc, wire or 'path done'";
}

} // namespace

const char* edge_name(Edge edge)
{
    return edge == Edge::rise ? "rise" : "fall";
}

const PinRow* PinTable::find(Edge launch, const std::string& pin) const
{
    for (const auto& row : pins)
        if (row.launch == launch && row.pin == pin)
            return &row;
    return nullptr;
}

std::string PinTable::where(int line) const
{
    return file + ":" + std::to_string(line);
}

PinTable read_pin_table(const std::string& file, Producer producer)
{
    std::ifstream in(file);
    if (!in)
        throw PathError(file + ": cannot read the pin table");

    PinTable table;
    table.file = file;
    table.producer = producer;
    bool have_comment = false;
    int done_line = 0;
    std::set<std::pair<Edge, std::string>> seen;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = table.where(number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();

        // Keep the first comment as the generator and skip blank lines
        std::stringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields.front().front() == '#') {
            if (!have_comment) {
                auto text = line.substr(line.find('#') + 1);
                auto start = text.find_first_not_of(" \t");
                table.generator = start == std::string::npos ? "" : text.substr(start);
                have_comment = true;
            }
            continue;
        }

        // Refuse anything after the end mark, such as a late warning
        if (done_line)
            fail(where, "line after 'path done' at line " + std::to_string(done_line) + ": '" + line + "'");

        const std::string& key = fields.front();
        bool opensta = producer == Producer::opensta;
        if (key == "path" && fields.size() == 2 && fields[1] == "done") {
            done_line = number;
            continue;
        }
        if (key == "pin" && fields.size() == 6) {
            PinRow row;
            row.line = number;
            row.launch = parse_edge(fields[1], "launch", where);
            row.pin = fields[2];
            row.edge = parse_edge(fields[3], "edge", where);
            row.arrival_ns = finite(fields[4], "ARRIVAL_NS", where);
            row.slew_ns = not_negative(fields[5], "SLEW_NS", where);
            if (!seen.emplace(row.launch, row.pin).second)
                fail(where, "pin " + row.pin + " is given twice for a " + edge_name(row.launch) + " launch");
            table.pins.push_back(row);
            continue;
        }
        if (opensta && key == "arc" && fields.size() == 11) {
            ArcRow row;
            row.line = number;
            row.launch = parse_edge(fields[1], "launch", where);
            row.instance = fields[2];
            row.from = fields[3];
            row.to = fields[4];
            row.edge = parse_edge(fields[5], "edge", where);
            row.when = fields[6];
            row.input_slew_ns = not_negative(fields[7], "IN_SLEW_NS", where);
            row.load_pf = not_negative(fields[8], "LOAD_PF", where);
            row.delay_ns = finite(fields[9], "DELAY_NS", where);
            row.slew_ns = not_negative(fields[10], "SLEW_NS", where);
            table.arcs.push_back(row);
            continue;
        }
        if (opensta && key == "wire" && fields.size() == 9) {
            WireRow row;
            row.line = number;
            row.launch = parse_edge(fields[1], "launch", where);
            row.net = fields[2];
            row.driver = fields[3];
            row.load = fields[4];
            row.delay_ns = finite(fields[5], "DELAY_NS", where);
            row.resistance_ohm = not_negative(fields[6], "R_OHM", where);
            row.capacitance_ff = not_negative(fields[7], "C_FF", where);
            row.pin_pf = not_negative(fields[8], "PIN_PF", where);
            table.wires.push_back(row);
            continue;
        }
        fail(where, "unexpected line '" + line + "'; " + line_forms(producer));
    }

    if (producer == Producer::opensta && !done_line)
        throw PathError(table.where(number) + ": 'path done' is missing, so the OpenSTA run did not finish");
    return table;
}

}  // namespace chalk::path
