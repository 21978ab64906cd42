// Liberty syntax tree
#pragma once

#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace chalk::liberty {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Location {
    std::shared_ptr<const std::string> file;
    int line = 0;
    int column = 0;

    bool known() const { return line > 0; }
    const std::string& file_name() const;

    // FILE:LINE:COLUMN, or empty for a node made by the builder
    std::string str() const;
};

// Carries FILE:LINE:COLUMN: message in what()
class SyntaxError : public Error {
public:
    SyntaxError(Location location, const std::string& message);

    const Location& location() const { return location_; }
    const std::string& message() const { return message_; }

private:
    Location location_;
    std::string message_;
};

struct Comment {
    std::string text;
    Location location;
    bool blank_line_before = false;
};

class Value {
public:
    Value() = default;
    Value(std::string text, bool quoted) : text_(std::move(text)), quoted_(quoted) {}

    static Value number(double value);
    static Value string(std::string text);
    static Value word(std::string text);

    const std::string& text() const { return text_; }
    bool quoted() const { return quoted_; }

    std::optional<double> to_number() const;
    std::optional<std::vector<double>> to_numbers() const;

    // Extend an expression value such as VDD * 0.9 by one more token. The
    // result is unquoted text, and quoted parts keep their quotes.
    void append_token(std::string_view text, bool quoted);

private:
    std::string text_;
    bool quoted_ = false;
};

// Whole text as a decimal number, never hex, inf or nan
std::optional<double> parse_number(std::string_view text);

// Comma-separated decimal numbers, as in index_1 and values strings
std::optional<std::vector<double>> parse_number_list(std::string_view text);

std::string format_number(double value);

enum class Kind { group, simple_attribute, complex_attribute, define };

const char* kind_name(Kind kind);

class Node {
public:
    Node(Kind kind, std::string name, std::vector<Value> values = {});

    Kind kind;
    std::string name;
    std::vector<Value> values;
    std::vector<std::unique_ptr<Node>> children;
    std::vector<Comment> comments;
    std::vector<Comment> trailing_comments;
    Location location;
    bool blank_line_before = false;

    bool is_group() const { return kind == Kind::group; }
    bool is_group(std::string_view type) const { return kind == Kind::group && name == type; }

    // First argument of a group, such as the cell name
    std::string first_name() const;

    // cell(X) for a group, the name for an attribute
    std::string label() const;

    std::unique_ptr<Node> clone() const;

    // Builder. A comment added here waits in trailing_comments and moves in
    // front of the next node added, so it stays trailing only at the end.
    Node& append(std::unique_ptr<Node> child);
    Node& add_group(std::string type, std::vector<std::string> names = {});
    Node& add_attribute(std::string name, double number);
    Node& add_attribute(std::string name, Value value);
    Node& add_string(std::string name, std::string text);
    Node& add_word(std::string name, std::string text);
    Node& add_complex(std::string name, std::vector<Value> values);
    Node& add_define(std::string name, std::string group, std::string type);
    Node& add_comment(std::string text);
    Node& set_attribute(std::string name, double number);

    // Lookup
    std::vector<Node*> groups(std::string_view type);
    std::vector<const Node*> groups(std::string_view type) const;
    Node* find_group(std::string_view type, std::string_view name);
    const Node* find_group(std::string_view type, std::string_view name) const;
    Node& group(std::string_view type, std::string_view name);
    const Node& group(std::string_view type, std::string_view name) const;
    Node* find_attribute(std::string_view name);
    const Node* find_attribute(std::string_view name) const;

    // Single value of a simple attribute, an error when it is absent
    const Value& value(std::string_view name) const;
    double number(std::string_view name) const;
    const std::string& text(std::string_view name) const;

private:
    Node& adopt(std::unique_ptr<Node> child);
};

class Document {
public:
    // Pseudo-group holding the top-level nodes and the comments at file end
    Node root{Kind::group, ""};

    // Where it was read from, empty for a built library
    std::string path;

    Node& library();
    const Node& library() const;
};

Document make_library(std::string name);

// Text naming a node for messages: cell(X) at FILE:LINE:COLUMN
std::string describe(const Node& node);

// Cell, pin and table for messages, such as "cell inv, pin Y, table
// cell_rise". An empty cell or pin is left out.
std::string table_place(std::string_view cell, std::string_view pin, const Node& table);

} // namespace chalk::liberty
