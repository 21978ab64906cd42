// Arc enumeration and the slowest-state table
#include "char/arcs.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"

#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>

using namespace chalk::characterise;
using chalk::liberty::Document;
using chalk::liberty::Function;
using chalk::test::progress;

namespace {

// Sense as + or -, then the side levels
std::string show(const SideState& state)
{
    std::string text = state.sense == Sense::positive ? "+" : "-";
    for (const auto& [name, level] : state.sides)
        text += " " + name + "=" + (level ? "1" : "0");
    return text;
}

std::string show(const State& state)
{
    std::string text;
    for (const auto& [name, level] : state)
        text += (text.empty() ? "" : " ") + name + "=" + (level ? "1" : "0");
    return text;
}

std::vector<std::string> shown_states(const InputStates& states)
{
    std::vector<std::string> list;
    for (const auto& state : states.sensitizing)
        list.push_back(show(state));
    return list;
}

std::vector<std::string> shown_insensitive(const InputStates& states)
{
    std::vector<std::string> list;
    for (const auto& state : states.insensitive)
        list.push_back(show(state));
    return list;
}

// One line per arc: OUTPUT<-INPUT [enable|disable] SENSE [when W] states I J
std::vector<std::string> shown_arcs(const CellArcs& arcs)
{
    std::vector<std::string> list;
    for (const auto& arc : arcs.arcs) {
        const char* type = arc.type == TimingType::three_state_enable    ? " enable "
                           : arc.type == TimingType::three_state_disable ? " disable "
                                                                         : " ";
        std::string text = arc.output + "<-" + arc.input + type + timing_sense_name(arc.sense);
        if (!arc.when.empty())
            text += " when " + arc.when;
        text += " states";
        for (auto index : arc.states)
            text += " " + std::to_string(index);
        list.push_back(text);
    }
    return list;
}

struct KitCase {
    std::string cell;
    std::string output;
    std::string function;
    std::string three_state;
    std::vector<std::string> inputs;
    std::size_t sensitizing = 0;

    // Sensitizing states of each input, first side most significant
    std::map<std::string, std::vector<std::string>> states;
    std::vector<std::string> arcs;
};

// Each set below is worked by hand from the function string
const std::vector<KitCase> kit_cases = {
    // Y = !A, one state with no side input
    {"inv_8", "Y", "(!A)", "", {"A"}, 1, {{"A", {"-"}}}, {"Y<-A negative_unate states 0"}},

    // X = A
    {"buf_1", "X", "(A)", "", {"A"}, 1, {{"A", {"+"}}}, {"X<-A positive_unate states 0"}},

    // Y = !(A&B): each input moves Y only while the other is high
    {"nand2_1", "Y", "(!A) | (!B)", "", {"A", "B"}, 2,
     {{"A", {"- B=1"}}, {"B", {"- A=1"}}},
     {"Y<-A negative_unate states 0", "Y<-B negative_unate states 0"}},

    // Y = !(A^B): every state sensitizes, and the sense follows the other input
    {"xnor2_1", "Y", "(!A&!B) | (A&B)", "", {"A", "B"}, 4,
     {{"A", {"- B=0", "+ B=1"}}, {"B", {"- A=0", "+ A=1"}}},
     {"Y<-A negative_unate when !B states 0", "Y<-A positive_unate when B states 1",
      "Y<-B negative_unate when !A states 0", "Y<-B positive_unate when A states 1"}},

    // Y = !(S ? A1 : A0): A0 with S low, A1 with S high, S where A0 and A1 differ
    {"mux2i_1", "Y", "(!A0&!S) | (!A1&S)", "", {"A0", "A1", "S"}, 6,
     {{"A0", {"- A1=0 S=0", "- A1=1 S=0"}},
      {"A1", {"- A0=0 S=1", "- A0=1 S=1"}},
      {"S", {"- A0=0 A1=1", "+ A0=1 A1=0"}}},
     {"Y<-A0 negative_unate states 0 1", "Y<-A1 negative_unate states 0 1",
      "Y<-S negative_unate when !A0&A1 states 0", "Y<-S positive_unate when A0&!A1 states 1"}},

    // X = B1&B2 | !A1_N&!A2_N: an A input needs the other A low and B1&B2 low
    // (3 states), a B input needs the other B high and the A pair not both
    // low (3 states)
    {"a2bb2o_1", "X", "(B1&B2) | (!A1_N&!A2_N)", "", {"A1_N", "A2_N", "B1", "B2"}, 12,
     {{"A1_N", {"- A2_N=0 B1=0 B2=0", "- A2_N=0 B1=0 B2=1", "- A2_N=0 B1=1 B2=0"}},
      {"A2_N", {"- A1_N=0 B1=0 B2=0", "- A1_N=0 B1=0 B2=1", "- A1_N=0 B1=1 B2=0"}},
      {"B1", {"+ A1_N=0 A2_N=1 B2=1", "+ A1_N=1 A2_N=0 B2=1", "+ A1_N=1 A2_N=1 B2=1"}},
      {"B2", {"+ A1_N=0 A2_N=1 B1=1", "+ A1_N=1 A2_N=0 B1=1", "+ A1_N=1 A2_N=1 B1=1"}}},
     {"X<-A1_N negative_unate states 0 1 2", "X<-A2_N negative_unate states 0 1 2",
      "X<-B1 positive_unate states 0 1 2", "X<-B2 positive_unate states 0 1 2"}},

    // X = (A1|A2)&B1&C1: an A input needs the other A low and B1, C1 high
    // (1 state), B1 and C1 need the other high and A1|A2 (3 states)
    {"o211a_1", "X", "(A1&B1&C1) | (A2&B1&C1)", "", {"A1", "A2", "B1", "C1"}, 8,
     {{"A1", {"+ A2=0 B1=1 C1=1"}},
      {"A2", {"+ A1=0 B1=1 C1=1"}},
      {"B1", {"+ A1=0 A2=1 C1=1", "+ A1=1 A2=0 C1=1", "+ A1=1 A2=1 C1=1"}},
      {"C1", {"+ A1=0 A2=1 B1=1", "+ A1=1 A2=0 B1=1", "+ A1=1 A2=1 B1=1"}}},
     {"X<-A1 positive_unate states 0", "X<-A2 positive_unate states 0",
      "X<-B1 positive_unate states 0 1 2", "X<-C1 positive_unate states 0 1 2"}},

    // Z = A while TE_B is low: A only with TE_B low, since TE_B high floats
    // Z; TE_B turns Z on and off at both levels of A, enabling on its fall
    // and disabling on its rise
    {"ebufn_2", "Z", "(A)", "(TE_B)", {"A", "TE_B"}, 3,
     {{"A", {"+ TE_B=0"}}, {"TE_B", {"- A=0", "- A=1"}}},
     {"Z<-A positive_unate states 0", "Z<-TE_B enable negative_unate states 0 1",
      "Z<-TE_B disable positive_unate states 0 1"}},
};

const Document& kit(const std::string& relative)
{
    static std::map<std::string, Document> documents;
    auto found = documents.find(relative);
    if (found == documents.end())
        found = documents.emplace(relative, chalk::test::read_kit(relative)).first;
    return found->second;
}

const chalk::liberty::Node& kit_cell(const std::string& relative, const std::string& prefix, const std::string& cell)
{
    const auto* node = kit(relative).library().find_group("cell", prefix + cell);
    if (!node)
        throw std::runtime_error(relative + " has no cell " + prefix + cell);
    return *node;
}

void expect_kit_cells(const std::string& relative, const std::string& prefix)
{
    for (const auto& expected : kit_cases) {
        progress("enumerate " + prefix + expected.cell);
        const auto& cell = kit_cell(relative, prefix, expected.cell);
        CellArcs arcs = enumerate_arcs(cell);

        // Check the strings as the kit writes them
        ASSERT_EQ(arcs.outputs.size(), 1u) << expected.cell;
        EXPECT_EQ(arcs.outputs.front().name, expected.output) << expected.cell;
        EXPECT_EQ(arcs.outputs.front().function, expected.function) << expected.cell;
        EXPECT_EQ(arcs.outputs.front().three_state, expected.three_state) << expected.cell;
        EXPECT_EQ(arcs.inputs, expected.inputs) << expected.cell;

        // Check the states and the arcs
        EXPECT_EQ(arcs.sensitizing_count(), expected.sensitizing) << expected.cell;
        ASSERT_EQ(arcs.pins.size(), expected.inputs.size()) << expected.cell;
        for (const auto& input : expected.inputs) {
            const auto& states = arcs.states_of(expected.output, input);
            EXPECT_EQ(shown_states(states), expected.states.at(input)) << expected.cell << " " << input;
        }
        EXPECT_EQ(shown_arcs(arcs), expected.arcs) << expected.cell;
    }
}

std::string library_text(const std::string& cells)
{
    return "library (\"arcs\") {\n" + cells + "}\n";
}

CellArcs enumerate_text(const std::string& cells, const std::string& cell)
{
    auto document = chalk::liberty::read_string(library_text(cells), "arcs.lib");
    return enumerate_arcs(document.library().group("cell", cell));
}

// Message of the error thrown, or empty when none is
template <typename Call>
std::string error_of(Call call)
{
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return {};
}

void expect_error_naming(const std::string& message, const std::vector<std::string>& names)
{
    ASSERT_FALSE(message.empty()) << "no error";
    for (const auto& name : names)
        EXPECT_NE(message.find(name), std::string::npos) << "'" << message << "' does not name " << name;
}

const std::string nand_cell = R"lib(
    cell ("two") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
    }
)lib";

} // namespace

TEST(Arcs, KitCasesHoldTheirOwnTotals)
{
    for (const auto& entry : kit_cases) {
        std::size_t total = 0;
        for (const auto& [input, states] : entry.states)
            total += states.size();
        EXPECT_EQ(total, entry.sensitizing) << entry.cell;
    }
}

TEST(HdArcs, KitCells)
{
    expect_kit_cells(chalk::test::hd_tt, "sky130_fd_sc_hd__");
}

TEST(HdllArcs, KitCells)
{
    expect_kit_cells(chalk::test::hdll_tt, "sky130_fd_sc_hdll__");
}

TEST(HdArcs, InsensitiveStates)
{
    const std::string prefix = "sky130_fd_sc_hd__";

    // NAND2: a low on the other input holds Y high
    CellArcs nand = enumerate_arcs(kit_cell(chalk::test::hd_tt, prefix, "nand2_1"));
    EXPECT_EQ(shown_insensitive(nand.states_of("Y", "A")), std::vector<std::string>{"B=0"});
    EXPECT_EQ(shown_insensitive(nand.states_of("Y", "B")), std::vector<std::string>{"A=0"});

    // MUX2I: A0 is ignored while S selects A1
    CellArcs mux = enumerate_arcs(kit_cell(chalk::test::hd_tt, prefix, "mux2i_1"));
    EXPECT_EQ(shown_insensitive(mux.states_of("Y", "A0")), (std::vector<std::string>{"A1=0 S=1", "A1=1 S=1"}));
    EXPECT_EQ(shown_insensitive(mux.states_of("Y", "S")), (std::vector<std::string>{"A0=0 A1=0", "A0=1 A1=1"}));
    EXPECT_TRUE(mux.states_of("Y", "S").insensitive.size() + mux.states_of("Y", "S").sensitizing.size() == 4);

    // EBUFN: TE_B high floats Z, so A has no enabled insensitive state, and
    // TE_B switches Z at both levels of A
    CellArcs ebufn = enumerate_arcs(kit_cell(chalk::test::hd_tt, prefix, "ebufn_2"));
    EXPECT_TRUE(ebufn.states_of("Z", "A").insensitive.empty());
    EXPECT_FALSE(ebufn.states_of("Z", "A").enable);
    EXPECT_TRUE(ebufn.states_of("Z", "TE_B").insensitive.empty());
    EXPECT_TRUE(ebufn.states_of("Z", "TE_B").enable);
}

// Which state of ebufn_2 gives which output edge, as the kit's own groups hold them
void expect_ebufn_edges(const std::string& relative, const std::string& prefix)
{
    CellArcs arcs = enumerate_arcs(kit_cell(relative, prefix, "ebufn_2"));
    const InputStates& data = arcs.states_of("Z", "A");
    const InputStates& enable = arcs.states_of("Z", "TE_B");
    ASSERT_EQ(enable.sensitizing.size(), 2u);

    // The enable's states are A low then A high, driving Z to the level of A
    EXPECT_EQ(when_text(enable.sensitizing[0].sides, enable.sides), "!A");
    EXPECT_FALSE(enable.sensitizing[0].level);
    EXPECT_TRUE(enable.sensitizing[1].level);

    // Enable: rise (Z to 1) from A high, fall (Z to 0) from A low
    EXPECT_FALSE(gives_edge(enable, 0, TimingType::three_state_enable, true));
    EXPECT_TRUE(gives_edge(enable, 0, TimingType::three_state_enable, false));
    EXPECT_TRUE(gives_edge(enable, 1, TimingType::three_state_enable, true));
    EXPECT_FALSE(gives_edge(enable, 1, TimingType::three_state_enable, false));

    // Disable: rise (0 to Z) from A low, fall (1 to Z) from A high
    EXPECT_TRUE(gives_edge(enable, 0, TimingType::three_state_disable, true));
    EXPECT_FALSE(gives_edge(enable, 0, TimingType::three_state_disable, false));
    EXPECT_FALSE(gives_edge(enable, 1, TimingType::three_state_disable, true));
    EXPECT_TRUE(gives_edge(enable, 1, TimingType::three_state_disable, false));

    // The data input gives both edges, and the arc types must match the inputs
    EXPECT_TRUE(gives_edge(data, 0, TimingType::combinational, true));
    EXPECT_TRUE(gives_edge(data, 0, TimingType::combinational, false));
    expect_error_naming(error_of([&] { gives_edge(data, 0, TimingType::three_state_enable, true); }), {"A"});
    expect_error_naming(error_of([&] { gives_edge(enable, 0, TimingType::combinational, true); }), {"TE_B"});
    expect_error_naming(error_of([&] { gives_edge(enable, 2, TimingType::three_state_enable, true); }),
                        {"TE_B", "2"});

    // Each plan names its type, with no when
    ASSERT_EQ(arcs.arcs.size(), 3u);
    for (const auto& arc : arcs.arcs)
        EXPECT_EQ(arc.when, "") << timing_type_name(arc.type);
    EXPECT_STREQ(timing_type_name(arcs.arcs[0].type), "combinational");
    EXPECT_STREQ(timing_type_name(arcs.arcs[1].type), "three_state_enable");
    EXPECT_STREQ(timing_type_name(arcs.arcs[2].type), "three_state_disable");

    // Z floats with TE_B high at either level of A
    auto disabled = disabled_states(arcs, "Z");
    ASSERT_EQ(disabled.size(), 2u);
    EXPECT_EQ(when_text(disabled[0], arcs.inputs), "!A&TE_B");
    EXPECT_EQ(when_text(disabled[1], arcs.inputs), "A&TE_B");
}

TEST(HdArcs, EbufnEdgesComeFromTheirStates)
{
    expect_ebufn_edges(chalk::test::hd_tt, "sky130_fd_sc_hd__");
}

TEST(HdllArcs, EbufnEdgesComeFromTheirStates)
{
    expect_ebufn_edges(chalk::test::hdll_tt, "sky130_fd_sc_hdll__");
}

TEST(Arcs, DisabledStatesOfOtherOutputs)
{
    // No three_state, an unknown output, and an enable with a side input
    CellArcs plain = enumerate_arcs("two", {"A", "B"}, {{"Y", "A&B", ""}});
    EXPECT_TRUE(disabled_states(plain, "Y").empty());
    expect_error_naming(error_of([&] { disabled_states(plain, "Z"); }), {"two", "Z"});
    CellArcs gated = enumerate_arcs("gated", {"A", "E1", "E2"}, {{"Z", "A", "!(E1&E2)"}});
    EXPECT_EQ(disabled_states(gated, "Z").size(), 6u);
}

TEST(Arcs, SidesFollowThePinOrder)
{
    CellArcs arcs = enumerate_arcs("mux", {"S", "A1", "A0"}, {{"Y", "(!A0&!S) | (!A1&S)", ""}});
    const auto& select = arcs.states_of("Y", "S");
    EXPECT_EQ(select.sides, (std::vector<std::string>{"A1", "A0"}));
    EXPECT_FALSE(select.single_sense());

    // The when strings name A1 first, and the states count with A1 as the high bit
    ASSERT_EQ(select.sensitizing.size(), 2u);
    EXPECT_EQ(when_text(select.sensitizing[0].sides, select.sides), "!A1&A0");
    EXPECT_EQ(when_text(select.sensitizing[1].sides, select.sides), "A1&!A0");
    EXPECT_EQ(arcs.arcs.front().input, "S");
}

TEST(Arcs, DataArcsComeBeforeEnableArcs)
{
    // Put the enable pin first in the cell
    CellArcs arcs = enumerate_arcs("ebuf", {"TE", "A"}, {{"Z", "A", "!TE"}});
    EXPECT_EQ(shown_arcs(arcs),
              (std::vector<std::string>{"Z<-A positive_unate states 0", "Z<-TE enable positive_unate states 0 1",
                                        "Z<-TE disable negative_unate states 0 1"}));
    EXPECT_EQ(arcs.pins.front().input, "TE");
}

TEST(Arcs, TwoOutputsEachHaveTheirArcs)
{
    CellArcs arcs = enumerate_arcs("half", {"A", "B"}, {{"COUT", "A&B", ""}, {"SUM", "A^B", ""}});
    EXPECT_EQ(arcs.sensitizing_count(), 6u);
    EXPECT_EQ(shown_arcs(arcs), (std::vector<std::string>{
                                    "COUT<-A positive_unate states 0",
                                    "COUT<-B positive_unate states 0",
                                    "SUM<-A positive_unate when !B states 0",
                                    "SUM<-A negative_unate when B states 1",
                                    "SUM<-B positive_unate when !A states 0",
                                    "SUM<-B negative_unate when A states 1",
                                }));
}

TEST(Arcs, InputTheFunctionIgnoresHasNoArc)
{
    CellArcs arcs = enumerate_arcs("loose", {"A", "B"}, {{"Y", "!A", ""}});
    const auto& states = arcs.states_of("Y", "B");
    EXPECT_TRUE(states.sensitizing.empty());
    EXPECT_EQ(shown_insensitive(states), (std::vector<std::string>{"A=0", "A=1"}));
    EXPECT_EQ(shown_arcs(arcs), std::vector<std::string>{"Y<-A negative_unate states 0 1"});
}

TEST(Arcs, StatesOfAnUnknownPairFails)
{
    CellArcs arcs = enumerate_arcs("two", {"A", "B"}, {{"Y", "A&B", ""}});
    expect_error_naming(error_of([&] { arcs.states_of("Y", "C"); }), {"two", "C", "Y"});
    expect_error_naming(error_of([&] { arcs.states_of("Z", "A"); }), {"two", "Z"});
}

TEST(Arcs, InputsUpToTheTableLimit)
{
    // Build a cell with exactly the limit, then one more input
    std::vector<std::string> inputs;
    std::string function;
    for (std::size_t i = 0; i < Function::max_table_inputs; ++i) {
        inputs.push_back("I" + std::to_string(i));
        function += (function.empty() ? "" : "&") + inputs.back();
    }
    CellArcs arcs = enumerate_arcs("and_wide", inputs, {{"Y", function, ""}});
    EXPECT_EQ(arcs.sensitizing_count(), inputs.size());
    EXPECT_EQ(arcs.states_of("Y", "I0").insensitive.size(), (std::size_t{1} << (inputs.size() - 1)) - 1);

    inputs.push_back("I" + std::to_string(inputs.size()));
    expect_error_naming(error_of([&] { enumerate_arcs("and_wider", inputs, {{"Y", function, ""}}); }),
                        {"and_wider", std::to_string(inputs.size())});
}

TEST(Arcs, InputOnBothFunctionAndEnableFails)
{
    // E drives Z through the XOR while F is low and switches Z while F is high
    expect_error_naming(error_of([] { enumerate_arcs("mixed", {"A", "E", "F"}, {{"Z", "E^A", "E&F"}}); }),
                        {"mixed", "Z", "E"});
}

TEST(Arcs, DuplicateInputFails)
{
    expect_error_naming(error_of([] { enumerate_arcs("twice", {"A", "A"}, {{"Y", "A", ""}}); }), {"twice", "A"});
}

TEST(Arcs, GarbledFunctionNamesCellAndPin)
{
    for (const std::string function : {"(!A) | ", "A &| B", "(A", "A B)"}) {
        progress("function \"" + function + "\"");
        std::string cells = R"lib(
    cell ("bad_function") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : ")lib" + function + R"lib("; }
    }
)lib";
        expect_error_naming(error_of([&] { enumerate_text(cells, "bad_function"); }), {"bad_function", "Y"});
    }
}

TEST(Arcs, EmptyFunctionNamesCellAndPin)
{
    for (const std::string function : {"", "  "}) {
        std::string cells = R"lib(
    cell ("empty_function") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : ")lib" + function + R"lib("; }
    }
)lib";
        expect_error_naming(error_of([&] { enumerate_text(cells, "empty_function"); }), {"empty_function", "Y"});
    }
    expect_error_naming(error_of([] { enumerate_arcs("empty_function", {"A"}, {{"Y", "", ""}}); }),
                        {"empty_function", "Y"});
}

TEST(Arcs, FunctionNamingAMissingPinFails)
{
    std::string cells = R"lib(
    cell ("stray_pin") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A) | (!C)"; }
    }
)lib";
    expect_error_naming(error_of([&] { enumerate_text(cells, "stray_pin"); }), {"stray_pin", "Y", "C"});

    // An output pin is no input either
    std::string feedback = R"lib(
    cell ("feedback") {
        pin ("A") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "A&Q"; }
    }
)lib";
    expect_error_naming(error_of([&] { enumerate_text(feedback, "feedback"); }), {"feedback", "Q"});
}

TEST(Arcs, ThreeStateNamingAMissingPinFails)
{
    expect_error_naming(error_of([] { enumerate_arcs("stray_enable", {"A"}, {{"Z", "A", "OE"}}); }),
                        {"stray_enable", "Z", "OE"});
}

TEST(Arcs, GarbledOrEmptyThreeStateFails)
{
    for (const std::string three_state : {"(TE_B", "", " "}) {
        progress("three_state \"" + three_state + "\"");
        std::string cells = R"lib(
    cell ("bad_enable") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "A"; three_state : ")lib" + three_state + R"lib("; }
    }
)lib";
        expect_error_naming(error_of([&] { enumerate_text(cells, "bad_enable"); }), {"bad_enable", "Z"});
    }
}

TEST(Arcs, OutputWithoutFunctionFails)
{
    std::string cells = R"lib(
    cell ("no_function") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; }
    }
)lib";
    expect_error_naming(error_of([&] { enumerate_text(cells, "no_function"); }), {"no_function", "Y"});
}

TEST(Arcs, InoutPinFails)
{
    std::string cells = R"lib(
    cell ("pad") {
        pin ("A") { direction : "input"; }
        pin ("PAD") { direction : "inout"; function : "A"; }
    }
)lib";
    expect_error_naming(error_of([&] { enumerate_text(cells, "pad"); }), {"pad", "PAD", "inout"});
}

TEST(Arcs, PinWithoutDirectionFails)
{
    std::string cells = R"lib(
    cell ("undirected") {
        pin ("A") { capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A"; }
    }
)lib";
    expect_error_naming(error_of([&] { enumerate_text(cells, "undirected"); }), {"undirected", "A"});
}

TEST(Arcs, CellWithoutInputOrOutputFails)
{
    std::string cells = R"lib(
    cell ("tie") {
        pin ("HI") { direction : "output"; function : "1"; }
    }
    cell ("sink") {
        pin ("A") { direction : "input"; }
    }
)lib";
    expect_error_naming(error_of([&] { enumerate_text(cells, "tie"); }), {"tie", "input"});
    expect_error_naming(error_of([&] { enumerate_text(cells, "sink"); }), {"sink", "output"});
}

TEST(Arcs, KitStyleCellFromText)
{
    CellArcs arcs = enumerate_text(nand_cell, "two");
    EXPECT_EQ(arcs.cell, "two");
    EXPECT_EQ(shown_arcs(arcs),
              (std::vector<std::string>{"Y<-A negative_unate states 0", "Y<-B negative_unate states 0"}));
}

TEST(WhenText, LevelsInTheGivenOrder)
{
    State state{{"A0", false}, {"A1", true}};
    EXPECT_EQ(when_text(state, {"A0", "A1"}), "!A0&A1");
    EXPECT_EQ(when_text(state, {"A1", "A0"}), "A1&!A0");

    // Skip the arc's own pin in a full pin order
    EXPECT_EQ(when_text(state, {"A0", "A1", "S"}), "!A0&A1");
    EXPECT_EQ(when_text({{"A1_N", false}, {"B1", true}, {"B2", false}}, {"A1_N", "A2_N", "B1", "B2"}),
              "!A1_N&B1&!B2");
    EXPECT_EQ(when_text({{"B", true}}, {"A", "B"}), "B");
}

TEST(WhenText, PinMissingFromTheOrderFails)
{
    expect_error_naming(error_of([] { when_text({{"A", true}, {"B", false}}, {"A"}); }), {"B"});
}

TEST(WhenText, EmptyStateFails)
{
    EXPECT_FALSE(error_of([] { when_text({}, {"A"}); }).empty());
}

TEST(SdfCondition, EachPinComparedWithItsLevel)
{
    EXPECT_EQ(sdf_condition("!A0&A1"), "A0==1'b0&&A1==1'b1");
    EXPECT_EQ(sdf_condition("A"), "A==1'b1");
    EXPECT_EQ(sdf_condition("!A"), "A==1'b0");
    EXPECT_EQ(sdf_condition("A1_N&!A2_N&B2"), "A1_N==1'b1&&A2_N==1'b0&&B2==1'b1");
}

TEST(SdfCondition, AnythingButAConjunctionOfPinsFails)
{
    for (const char* when : {"", "A|B", "A&", "&A", "!(A&B)", "A&&B", "!!A", "A B", "1"}) {
        progress(std::string("when '") + when + "'");
        EXPECT_FALSE(error_of([&] { sdf_condition(when); }).empty()) << when;
    }
}

TEST(TimingSense, Names)
{
    EXPECT_STREQ(timing_sense_name(Sense::positive), "positive_unate");
    EXPECT_STREQ(timing_sense_name(Sense::negative), "negative_unate");
}

TEST(SlowestState, FirstStateSlower)
{
    CombinedTable table = slowest_state({{{{2.0}}, {{5.0}}}, {{{1.0}}, {{3.0}}}});
    EXPECT_EQ(table.delay[0][0], 2.0);
    EXPECT_EQ(table.transition[0][0], 5.0);
    EXPECT_EQ(table.state[0][0], 0u);
}

TEST(SlowestState, SecondStateSlower)
{
    CombinedTable table = slowest_state({{{{1.0}}, {{3.0}}}, {{{2.0}}, {{5.0}}}});
    EXPECT_EQ(table.delay[0][0], 2.0);
    EXPECT_EQ(table.transition[0][0], 5.0);
    EXPECT_EQ(table.state[0][0], 1u);
}

TEST(SlowestState, SlowestStateChangesAcrossTheGrid)
{
    // State 0 is slower at low slew, state 1 at high slew and load
    StateTable first{{{3.0, 4.0}, {5.0, 6.0}}, {{0.1, 0.2}, {0.3, 0.4}}};
    StateTable second{{{2.0, 4.5}, {5.5, 7.0}}, {{1.1, 1.2}, {1.3, 1.4}}};
    CombinedTable table = slowest_state({first, second});
    EXPECT_EQ(table.state, (std::vector<std::vector<std::size_t>>{{0, 1}, {1, 1}}));
    EXPECT_EQ(table.delay, (std::vector<std::vector<double>>{{3.0, 4.5}, {5.5, 7.0}}));
    EXPECT_EQ(table.transition, (std::vector<std::vector<double>>{{0.1, 1.2}, {1.3, 1.4}}));
}

TEST(SlowestState, TransitionComesFromTheSlowestState)
{
    // The faster state has the larger transition in both orders
    CombinedTable forward = slowest_state({{{{4.0}}, {{1.0}}}, {{{3.0}}, {{9.0}}}});
    EXPECT_EQ(forward.state[0][0], 0u);
    EXPECT_EQ(forward.transition[0][0], 1.0);

    CombinedTable backward = slowest_state({{{{3.0}}, {{9.0}}}, {{{4.0}}, {{1.0}}}});
    EXPECT_EQ(backward.state[0][0], 1u);
    EXPECT_EQ(backward.transition[0][0], 1.0);
}

TEST(SlowestState, TieKeepsTheEarlierState)
{
    CombinedTable forward = slowest_state({{{{2.0}}, {{1.0}}}, {{{2.0}}, {{8.0}}}});
    EXPECT_EQ(forward.state[0][0], 0u);
    EXPECT_EQ(forward.transition[0][0], 1.0);

    CombinedTable backward = slowest_state({{{{2.0}}, {{8.0}}}, {{{2.0}}, {{1.0}}}});
    EXPECT_EQ(backward.state[0][0], 0u);
    EXPECT_EQ(backward.transition[0][0], 8.0);

    // A slower third state still wins over the tie
    CombinedTable three = slowest_state({{{{2.0}}, {{1.0}}}, {{{2.0}}, {{8.0}}}, {{{2.5}}, {{4.0}}}});
    EXPECT_EQ(three.state[0][0], 2u);
}

TEST(SlowestState, RiseAndFallFromDifferentStates)
{
    // State 0 rises slower and state 1 falls slower
    std::vector<StateTable> rise = {{{{5.0, 6.0}}, {{0.5, 0.6}}}, {{{4.0, 5.0}}, {{0.9, 0.9}}}};
    std::vector<StateTable> fall = {{{{3.0, 4.0}}, {{0.3, 0.4}}}, {{{3.5, 4.5}}, {{0.2, 0.3}}}};
    CombinedTable cell_rise = slowest_state(rise);
    CombinedTable cell_fall = slowest_state(fall);
    EXPECT_EQ(cell_rise.state, (std::vector<std::vector<std::size_t>>{{0, 0}}));
    EXPECT_EQ(cell_fall.state, (std::vector<std::vector<std::size_t>>{{1, 1}}));
    EXPECT_EQ(cell_rise.delay, (std::vector<std::vector<double>>{{5.0, 6.0}}));
    EXPECT_EQ(cell_rise.transition, (std::vector<std::vector<double>>{{0.5, 0.6}}));
    EXPECT_EQ(cell_fall.delay, (std::vector<std::vector<double>>{{3.5, 4.5}}));
    EXPECT_EQ(cell_fall.transition, (std::vector<std::vector<double>>{{0.2, 0.3}}));
}

TEST(SlowestState, DelaysAloneWhenNoStateHasTransitions)
{
    CombinedTable table = slowest_state({{{{2.0, 1.0}}, {}}, {{{1.0, 3.0}}, {}}});
    EXPECT_EQ(table.delay, (std::vector<std::vector<double>>{{2.0, 3.0}}));
    EXPECT_EQ(table.state, (std::vector<std::vector<std::size_t>>{{0, 1}}));
    EXPECT_TRUE(table.transition.empty());

    // A state with transitions beside one without is an error
    expect_error_naming(error_of([] { slowest_state({{{{2.0}}, {{1.0}}}, {{{1.0}}, {}}}); }),
                        {"transition", "state 1"});
}

TEST(SlowestStates, EachEdgeFromTheStatesThatGiveIt)
{
    // An enable arc: state 0 (A low) gives only the fall, state 1 (A high) only the rise
    StateEdges low;
    low.fall = StateTable{{{5.0, 6.0}}, {{0.5, 0.6}}};
    StateEdges high;
    high.rise = StateTable{{{3.0, 4.0}}, {{0.3, 0.4}}};
    for (bool swapped : {false, true}) {
        std::vector<StateEdges> states = swapped ? std::vector<StateEdges>{high, low}
                                                 : std::vector<StateEdges>{low, high};
        EdgeTables tables = slowest_states(states);
        std::size_t high_index = swapped ? 0 : 1;
        std::size_t low_index = swapped ? 1 : 0;
        EXPECT_EQ(tables.rise.delay, high.rise->delay);
        EXPECT_EQ(tables.rise.transition, high.rise->transition);
        EXPECT_EQ(tables.rise.state, (std::vector<std::vector<std::size_t>>{{high_index, high_index}}));
        EXPECT_EQ(tables.fall.delay, low.fall->delay);
        EXPECT_EQ(tables.fall.state, (std::vector<std::vector<std::size_t>>{{low_index, low_index}}));
    }
}

TEST(SlowestStates, SlowestOfSeveralStatesOfOneEdge)
{
    // States 0 and 2 both give the rise with unequal delays, state 1 alone gives the fall
    StateEdges first;
    first.rise = StateTable{{{4.0, 1.0}}, {{0.4, 0.1}}};
    StateEdges second;
    second.fall = StateTable{{{7.0, 8.0}}, {{0.7, 0.8}}};
    StateEdges third;
    third.rise = StateTable{{{2.0, 5.0}}, {{0.2, 0.5}}};

    EdgeTables forward = slowest_states({first, second, third});
    EXPECT_EQ(forward.rise.delay, (std::vector<std::vector<double>>{{4.0, 5.0}}));
    EXPECT_EQ(forward.rise.transition, (std::vector<std::vector<double>>{{0.4, 0.5}}));
    EXPECT_EQ(forward.rise.state, (std::vector<std::vector<std::size_t>>{{0, 2}}));
    EXPECT_EQ(forward.fall.state, (std::vector<std::vector<std::size_t>>{{1, 1}}));

    // Put the rising states the other way round
    EdgeTables backward = slowest_states({third, second, first});
    EXPECT_EQ(backward.rise.delay, forward.rise.delay);
    EXPECT_EQ(backward.rise.transition, forward.rise.transition);
    EXPECT_EQ(backward.rise.state, (std::vector<std::vector<std::size_t>>{{2, 0}}));
    EXPECT_EQ(backward.fall.state, (std::vector<std::vector<std::size_t>>{{1, 1}}));

    // Data states give both edges, each from its own slowest state
    StateEdges data_one{StateTable{{{3.0}}, {{0.3}}}, StateTable{{{1.0}}, {{0.1}}}};
    StateEdges data_two{StateTable{{{2.0}}, {{0.2}}}, StateTable{{{6.0}}, {{0.6}}}};
    EdgeTables data = slowest_states({data_one, data_two});
    EXPECT_EQ(data.rise.state[0][0], 0u);
    EXPECT_EQ(data.fall.state[0][0], 1u);
    EdgeTables reversed = slowest_states({data_two, data_one});
    EXPECT_EQ(reversed.rise.state[0][0], 1u);
    EXPECT_EQ(reversed.fall.state[0][0], 0u);
    EXPECT_EQ(reversed.fall.delay[0][0], 6.0);
}

TEST(SlowestStates, EdgeThatNoStateGivesFails)
{
    StateEdges rise_only;
    rise_only.rise = StateTable{{{1.0}}, {{0.1}}};
    expect_error_naming(error_of([&] { slowest_states({rise_only, rise_only}); }), {"falling"});
    expect_error_naming(error_of([] { slowest_states({}); }), {"rising"});

    // A failed measurement in a state of one edge names that edge
    StateEdges broken;
    broken.fall = StateTable{{{std::numeric_limits<double>::quiet_NaN()}}, {{0.1}}};
    expect_error_naming(error_of([&] { slowest_states({rise_only, broken}); }), {"delay", "falling"});
}

TEST(SlowestState, SingleStatePassesThrough)
{
    StateTable only{{{1.0, 2.0}, {3.0, 4.0}}, {{5.0, 6.0}, {7.0, 8.0}}};
    CombinedTable table = slowest_state({only});
    EXPECT_EQ(table.delay, only.delay);
    EXPECT_EQ(table.transition, only.transition);
    EXPECT_EQ(table.state, (std::vector<std::vector<std::size_t>>{{0, 0}, {0, 0}}));
}

TEST(SlowestState, ShapesThatDifferFail)
{
    StateTable square{{{1.0, 2.0}, {3.0, 4.0}}, {{1.0, 2.0}, {3.0, 4.0}}};

    progress("fewer rows");
    StateTable short_rows{{{1.0, 2.0}}, {{1.0, 2.0}}};
    EXPECT_FALSE(error_of([&] { slowest_state({square, short_rows}); }).empty());
    EXPECT_FALSE(error_of([&] { slowest_state({short_rows, square}); }).empty());

    progress("fewer columns");
    StateTable narrow{{{1.0}, {3.0}}, {{1.0}, {3.0}}};
    EXPECT_FALSE(error_of([&] { slowest_state({square, narrow}); }).empty());

    progress("ragged row");
    StateTable ragged{{{1.0, 2.0}, {3.0}}, {{1.0, 2.0}, {3.0, 4.0}}};
    expect_error_naming(error_of([&] { slowest_state({square, ragged}); }), {"delay", "state 1"});

    progress("transition unlike its delay");
    StateTable mismatched{{{1.0, 2.0}, {3.0, 4.0}}, {{1.0, 2.0}}};
    expect_error_naming(error_of([&] { slowest_state({mismatched}); }), {"transition", "state 0"});
}

TEST(SlowestState, NoTablesFail)
{
    EXPECT_FALSE(error_of([] { slowest_state({}); }).empty());
    EXPECT_FALSE(error_of([] { slowest_state({StateTable{}}); }).empty());
    EXPECT_FALSE(error_of([] { slowest_state({StateTable{{{}}, {{}}}}); }).empty());
}

TEST(SlowestState, FailedMeasurementFails)
{
    double missing = std::numeric_limits<double>::quiet_NaN();
    StateTable good{{{1.0}}, {{1.0}}};
    StateTable bad_delay{{{missing}}, {{1.0}}};
    StateTable bad_transition{{{2.0}}, {{missing}}};
    expect_error_naming(error_of([&] { slowest_state({good, bad_delay}); }), {"delay", "state 1"});
    expect_error_naming(error_of([&] { slowest_state({bad_delay, good}); }), {"delay", "state 0"});
    expect_error_naming(error_of([&] { slowest_state({good, bad_transition}); }), {"transition", "state 1"});
}
