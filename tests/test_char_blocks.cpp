// Control block filling tests
#include "char/blocks.hpp"
#include "support.hpp"

#include <regex>

using namespace chalk::characterise;
using chalk::test::progress;

namespace {

const std::vector<std::string> mux_inputs = {"A0", "A1", "S"};

template <typename Action>
std::string error_of(Action action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return {};
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

Thresholds hdll_like()
{
    Thresholds thresholds;
    thresholds.input_rise = 0.5;
    thresholds.input_fall = 0.5;
    thresholds.output_rise = 0.5;
    thresholds.output_fall = 0.5;
    thresholds.slew_lower_rise = 0.2;
    thresholds.slew_lower_fall = 0.1;
    thresholds.slew_upper_rise = 0.8;
    thresholds.slew_upper_fall = 0.9;
    thresholds.derate = 0.75;
    return thresholds;
}

BlockSetup select_setup()
{
    BlockSetup setup;
    setup.cell = "small_mux2i_x1";
    setup.output = "Y";
    setup.inputs = mux_inputs;
    setup.pin = "S";
    setup.sides = {{"A0", false}, {"A1", true}};
    setup.when = "!A0&A1";
    setup.output_rises = false;
    setup.vdd = 1.8;
    setup.lead = 20e-12;
    setup.thresholds = hdll_like();
    return setup;
}

// Fill a deck of decks/ with the block's fields and sweep lists of two points
std::string filled_deck(const std::string& name, const BlockSetup& setup)
{
    Fields fields = block_fields(setup);
    fields["ramps1"] = "1e-11 2e-11 2e-11";
    fields["ramps2"] = "1e-11 2e-11 2e-11";
    fields["windows"] = "4e-10 5e-10 5e-10";
    fields["loads"] = "5e-16 1e-15 1e-15";
    fields["points"] = "0 1";
    fields["step_limit"] = "5e-12";
    return fill_file(std::string(CHALK_SOURCE_DIR) + "/decks/" + name, fields);
}

}  // namespace

TEST(Blocks, SideInputsAtTheirLevels)
{
    std::string text = side_alters(mux_inputs, "S", {{"A0", false}, {"A1", true}}, 1.8);
    progress(text);
    EXPECT_EQ(text, "alter @vin_a0[pulse] = [ 0 0 0 1p 1p 1 2 ]\n"
                    "alter @vin_a1[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]\n");

    // Hold the select low and A1 high while A0 is under test
    text = side_alters(mux_inputs, "A0", {{"S", false}, {"A1", true}}, 1.8);
    EXPECT_EQ(text, "alter @vin_a1[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]\n"
                    "alter @vin_s[pulse] = [ 0 0 0 1p 1p 1 2 ]\n");
    EXPECT_FALSE(contains(text, "vin_a0"));
}

TEST(Blocks, CellWithoutSideInput)
{
    EXPECT_EQ(side_alters({"A"}, "A", {}, 1.8), "* no side input\n");
}

TEST(Blocks, IncompleteOrWrongStateFails)
{
    // Leave out a side input
    std::string message = error_of([] { side_alters(mux_inputs, "S", {{"A0", false}}, 1.8); });
    progress(message);
    EXPECT_TRUE(contains(message, "no level for A1")) << message;

    // Set the pin under test, a pin the cell lacks, or test a pin the cell lacks
    message = error_of([] { side_alters(mux_inputs, "S", {{"A0", false}, {"A1", true}, {"S", true}}, 1.8); });
    EXPECT_TRUE(contains(message, "the pin under test")) << message;
    message = error_of([] { side_alters(mux_inputs, "S", {{"A0", false}, {"A1", true}, {"B", true}}, 1.8); });
    EXPECT_TRUE(contains(message, "sets B, which is not an input")) << message;
    message = error_of([] { side_alters(mux_inputs, "B", {{"A0", false}, {"A1", true}, {"S", true}}, 1.8); });
    EXPECT_TRUE(contains(message, "pin B is not an input")) << message;
}

TEST(Blocks, InputSourcesForTheCircuit)
{
    std::string text = input_sources(mux_inputs);
    EXPECT_EQ(text, "vin_a0 in_a0 0 pulse(0 0 0 1p 1p 1 2)\n"
                    "vin_a1 in_a1 0 pulse(0 0 0 1p 1p 1 2)\n"
                    "vin_s in_s 0 pulse(0 0 0 1p 1p 1 2)\n");

    // Refuse two pins that ngspice would take for one
    std::string message = error_of([] { input_sources({"A", "B", "a"}); });
    progress(message);
    EXPECT_TRUE(contains(message, "inputs A and a share one bench net in_a")) << message;
}

TEST(Blocks, FieldsOfTheSelectPin)
{
    Fields fields = block_fields(select_setup());
    EXPECT_EQ(fields.at("node"), "in_s");
    EXPECT_EQ(fields.at("source"), "vin_s");
    EXPECT_EQ(fields.at("input"), "S");
    EXPECT_EQ(fields.at("pin"), "S");
    EXPECT_EQ(fields.at("when"), "\\!A0&A1");
    EXPECT_EQ(fields.at("state"), "A0=0 A1=1");

    // Expect the output to start high and fall on the rising input
    EXPECT_EQ(fields.at("out_initial"), "1.8");
    EXPECT_EQ(fields.at("out_final"), "0");
    EXPECT_EQ(fields.at("out_dir1"), "fall");
    EXPECT_EQ(fields.at("out_dir2"), "rise");
    EXPECT_EQ(fields.at("early_v1"), "1.62");
    EXPECT_EQ(fields.at("late_v1"), "0.18");
    EXPECT_EQ(fields.at("early_v2"), "0.36");
    EXPECT_EQ(fields.at("late_v2"), "1.44");

    // Meet the falling input's upper slew threshold first
    EXPECT_EQ(fields.at("in_early_v1"), "0.36");
    EXPECT_EQ(fields.at("in_late_v1"), "1.44");
    EXPECT_EQ(fields.at("in_early_v2"), "1.62");
    EXPECT_EQ(fields.at("in_late_v2"), "0.18");

    // Swap the sense and the output edges swap with it
    BlockSetup rising = select_setup();
    rising.output_rises = true;
    Fields other = block_fields(rising);
    EXPECT_EQ(other.at("out_initial"), "0");
    EXPECT_EQ(other.at("out_dir1"), "rise");
    EXPECT_EQ(other.at("early_v1"), "0.36");
    EXPECT_EQ(other.at("late_v2"), "0.18");
}

TEST(Blocks, FillsEveryDeck)
{
    for (const std::string name : {"switching.ctl", "held.ctl", "free.ctl"}) {
        std::string deck = filled_deck(name, select_setup());
        progress("filled decks/" + name + ", " + std::to_string(deck.size()) + " characters");
        EXPECT_FALSE(contains(deck, "{")) << name;

        // Ramp and measure the pin under test, hold the others
        EXPECT_TRUE(contains(deck, "alter @vin_s[pulse] = [ 0 1.8 $&start1")) << name;
        EXPECT_TRUE(contains(deck, "alter @vin_a0[pulse] = [ 0 0 0 1p 1p 1 2 ]")) << name;
        EXPECT_TRUE(contains(deck, "alter @vin_a1[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]")) << name;
        EXPECT_FALSE(contains(deck, "@vin_s[pulse] = [ 0 0")) << name;
        EXPECT_TRUE(contains(deck, "when v(in_s)=0.9 rise=1")) << name;
        EXPECT_TRUE(contains(deck, "integ i(vin_s) from=$&start1 to=$&in1")) << name;
        EXPECT_TRUE(contains(deck, "integ i(vin_s) from=$&inearly2 to=$&inlate2")) << name;
        EXPECT_TRUE(contains(deck, "pin=S when=\\!A0&A1 ")) << name;

        // Keep every '!' escaped, since readline would drop the line
        std::regex bare(R"((^|[^\\])!)");
        EXPECT_FALSE(std::regex_search(deck, bare)) << name;
    }

    // Keep the title lines
    auto first_line = [](const std::string& text) { return text.substr(0, text.find('\n')); };
    // Cap the step of the timed transient
    EXPECT_TRUE(contains(filled_deck("switching.ctl", select_setup()), "if step > 5e-12\n    let step = 5e-12\n"));
    EXPECT_EQ(first_line(filled_deck("switching.ctl", select_setup())),
              "* Switching sweep of small_mux2i_x1, S to Y: a rising and a falling input edge a transient");
    EXPECT_EQ(first_line(filled_deck("held.ctl", select_setup())),
              "* Held-output sweep of small_mux2i_x1, S with Y clamped at the rail it starts each edge on");
    EXPECT_EQ(first_line(filled_deck("free.ctl", select_setup())).rfind("* Free-output sweep of small_mux2i_x1, S", 0),
              0u);
}

TEST(Blocks, HeldDeckClampsTheStartingRail)
{
    std::string deck = filled_deck("held.ctl", select_setup());
    EXPECT_TRUE(contains(deck, "alter @vhold[pulse] = [ 1.8 0 $&flip")) << deck;
    EXPECT_TRUE(contains(deck, "alter rhold = 1e-3")) << deck;
}

// Three-state decks

namespace {

BlockSetup enable_setup()
{
    BlockSetup setup;
    setup.cell = "small_ebufn_x2";
    setup.output = "Z";
    setup.inputs = {"A", "TE_B"};
    setup.pin = "TE_B";
    setup.sides = {{"A", true}};
    setup.when = "A";
    // With A high the output sits high while the first edge disables it, then starts low
    setup.output_rises = false;
    setup.vdd = 1.8;
    setup.lead = 20e-12;
    setup.thresholds = hdll_like();
    return setup;
}

}  // namespace

TEST(Blocks, StateAltersHoldEveryInput)
{
    EXPECT_EQ(state_alters({"A", "TE_B"}, {{"A", false}, {"TE_B", true}}, 1.8),
              "alter @vin_a[pulse] = [ 0 0 0 1p 1p 1 2 ]\n"
              "alter @vin_te_b[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]\n");
    std::string message = error_of([] { state_alters({"A", "TE_B"}, {{"A", false}}, 1.8); });
    EXPECT_TRUE(contains(message, "no level for TE_B")) << message;
    message = error_of([] { state_alters({"A", "TE_B"}, {{"A", false}, {"TE_B", true}, {"Z", true}}, 1.8); });
    EXPECT_TRUE(contains(message, "sets Z")) << message;
}

TEST(Blocks, OutputDeckRampsTheClamp)
{
    BlockSetup setup = enable_setup();
    setup.pin = "Z";
    setup.sides = {{"A", false}, {"TE_B", true}};
    setup.when = "!A&TE_B";
    Fields fields = output_fields(setup);
    fields["ramps1"] = "1e-11 2e-11 2e-11";
    fields["ramps2"] = "1e-11 2e-11 2e-11";
    fields["windows"] = "4e-10 5e-10 5e-10";
    fields["points"] = "0 1";
    std::string deck = fill_file(std::string(CHALK_SOURCE_DIR) + "/decks/output.ctl", fields);
    progress(deck.substr(0, deck.find('\n')));
    EXPECT_FALSE(contains(deck, "{"));

    // Hold both inputs, clamp Z through 1 mohm, and ramp and integrate the clamp source
    EXPECT_TRUE(contains(deck, "alter @vin_a[pulse] = [ 0 0 0 1p 1p 1 2 ]")) << deck;
    EXPECT_TRUE(contains(deck, "alter @vin_te_b[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]")) << deck;
    EXPECT_TRUE(contains(deck, "alter rhold = 1e-3")) << deck;
    EXPECT_TRUE(contains(deck, "alter cload = 1e-18")) << deck;
    EXPECT_FALSE(contains(deck, "rpull")) << deck;
    EXPECT_TRUE(contains(deck, "alter @vhold[pulse] = [ 0 1.8 $&start1")) << deck;
    EXPECT_TRUE(contains(deck, "when v(hold)=0.9 rise=1")) << deck;
    EXPECT_TRUE(contains(deck, "integ i(vhold) from=$&inearly2 to=$&inlate2")) << deck;
    EXPECT_TRUE(contains(deck, "R output $k pin=Z when=\\!A&TE_B ")) << deck;
    EXPECT_TRUE(contains(deck, "\nalter rhold = 1e12\n")) << deck;
}

TEST(Blocks, EnableDeckHoldsAndReleases)
{
    Fields fields = block_fields(enable_setup());
    fields["ramps1"] = "1e-11 2e-11 2e-11";
    fields["ramps2"] = "1e-11 2e-11 2e-11";
    fields["windows"] = "4e-10 5e-10 5e-10";
    fields["loads"] = "5e-16 1e-15 1e-15";
    fields["points"] = "0 1";
    fields["off_time"] = "1e-10";
    fields["hold_time"] = "1.5e-09";
    fields["step_limit"] = "5e-12";
    std::string deck = fill_file(std::string(CHALK_SOURCE_DIR) + "/decks/enable.ctl", fields);
    EXPECT_FALSE(contains(deck, "{"));
    EXPECT_TRUE(contains(deck, "if step > 5e-12\n    let step = 5e-12\n"));

    // Disable on TE_B's rise, hold Z low (the far rail from A high), and open the switch half the lead before
    // the enabling fall
    EXPECT_TRUE(contains(deck, "alter @vin_te_b[pulse] = [ 0 1.8 $&start1 $&ramp1_now $&ramp2_now $&width 1 ]"))
        << deck;
    EXPECT_TRUE(contains(deck, "alter @vhold[pulse] = [ 0 0 0 1p 1p 1 2 ]")) << deck;
    EXPECT_TRUE(contains(deck, "let t_close = start1 + ramp1_now + 1e-10")) << deck;
    EXPECT_TRUE(contains(deck, "let t_release = t_close + 1.5e-09")) << deck;
    EXPECT_TRUE(contains(deck, "let start2 = t_release + 2e-11 / 2")) << deck;
    EXPECT_TRUE(contains(deck, "alter @vrelease[pulse] = [ 0 1 $&t_close 1p 1p $&closed 1 ]")) << deck;

    // Time Z's rise on TE_B's fall, from the far rail
    EXPECT_TRUE(contains(deck, "meas tran out2 when v(out)=0.9 rise=1 td=$&start2")) << deck;
    EXPECT_TRUE(contains(deck, "meas tran in2 when v(in_te_b)=0.9 fall=1 td=$&start2")) << deck;
    EXPECT_TRUE(contains(deck, "meas tran preset2 find v(out) at=$&start2")) << deck;
    EXPECT_FALSE(contains(deck, "rpull")) << deck;
    EXPECT_FALSE(contains(deck, "out1")) << deck;

    // Leave the switch open after the sweep
    EXPECT_EQ(deck.substr(deck.rfind("alter")), "alter @vrelease[pulse] = [ 0 0 0 1p 1p 1 2 ]\n");
}

TEST(Blocks, DisableDeckHoldsTheOutputAndTimesItsCurrent)
{
    Fields fields = block_fields(enable_setup());
    fields["ramps1"] = "1e-11 2e-11 2e-11";
    fields["ramps2"] = "1e-11 2e-11 2e-11";
    fields["windows"] = "1.01e-09 1.02e-09 1.02e-09";
    fields["points"] = "0 1";
    fields["held"] = "1.62";
    fields["fraction"] = "0.1";
    fields["off_dir1"] = "fall";
    fields["step_limit"] = "2e-12";
    std::string deck = fill_file(std::string(CHALK_SOURCE_DIR) + "/decks/disable.ctl", fields);
    progress(deck.substr(0, deck.find('\n')));
    EXPECT_FALSE(contains(deck, "{"));

    // Hold Z through 1 mohm at 1.62 V, with no load, and ramp TE_B up once
    EXPECT_TRUE(contains(deck, "alter rhold = 1e-3\nalter @vhold[pulse] = [ 1.62 1.62 0 1p 1p 1 2 ]")) << deck;
    EXPECT_TRUE(contains(deck, "alter cload = 1e-18")) << deck;
    EXPECT_TRUE(contains(deck, "alter @vin_te_b[pulse] = [ 0 1.8 $&start1 $&ramp1_now $&ramp1_now $&window_now 1 ]"))
        << deck;
    EXPECT_TRUE(contains(deck, "if step > 2e-12\n    let step = 2e-12")) << deck;

    // Time the last fall of the current through a tenth of its value before the edge
    EXPECT_TRUE(contains(deck, "meas tran current1 find i(vhold) at=$&start1")) << deck;
    EXPECT_TRUE(contains(deck, "let target1 = current1 * 0.1")) << deck;
    EXPECT_TRUE(contains(deck, "meas tran in1 when v(in_te_b)=0.9 rise=1")) << deck;
    EXPECT_TRUE(contains(deck, "meas tran off1 when i(vhold)=$&target1 fall=last td=$&start1")) << deck;
    EXPECT_TRUE(contains(deck, "let last1 = i(vhold)[length(time) - 1]")) << deck;
    EXPECT_TRUE(contains(deck, "R disable $k pin=TE_B when=A ")) << deck;
    EXPECT_FALSE(contains(deck, "rpull")) << deck;

    // Let the output go after the sweep
    EXPECT_TRUE(contains(deck, "\nalter rhold = 1e12\nalter @vhold[pulse] = [ 0 0 1n 10p 10p 1 2 ]\n")) << deck;
}
