// Liberty syntax tree
#include "liberty/tree.hpp"

#include <cctype>
#include <cstdio>
#include <cstdlib>

namespace chalk::liberty {

namespace {

const std::string no_file;

bool is_digit(char c) { return c >= '0' && c <= '9'; }

std::string_view trim(std::string_view text)
{
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.front())))
        text.remove_prefix(1);
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back())))
        text.remove_suffix(1);
    return text;
}

// Check the shape [+-] digits [. digits] [e [+-] digits]
bool is_decimal(std::string_view text)
{
    std::size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-'))
        ++i;

    std::size_t digits = 0;
    while (i < text.size() && is_digit(text[i])) {
        ++i;
        ++digits;
    }
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && is_digit(text[i])) {
            ++i;
            ++digits;
        }
    }
    if (digits == 0)
        return false;

    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-'))
            ++i;
        std::size_t exponent = 0;
        while (i < text.size() && is_digit(text[i])) {
            ++i;
            ++exponent;
        }
        if (exponent == 0)
            return false;
    }
    return i == text.size();
}

template <typename NodeType>
auto groups_of(NodeType& node, std::string_view type)
{
    std::vector<NodeType*> found;
    for (auto& child : node.children)
        if (child->is_group(type))
            found.push_back(child.get());
    return found;
}

template <typename NodeType>
NodeType* find_group_in(NodeType& node, std::string_view type, std::string_view name)
{
    for (auto& child : node.children)
        if (child->is_group(type) && child->first_name() == name)
            return child.get();
    return nullptr;
}

template <typename NodeType>
NodeType* find_attribute_in(NodeType& node, std::string_view name)
{
    for (auto& child : node.children)
        if (!child->is_group() && child->name == name)
            return child.get();
    return nullptr;
}

} // namespace

const std::string& Location::file_name() const
{
    return file ? *file : no_file;
}

std::string Location::str() const
{
    if (!known())
        return {};
    return file_name() + ":" + std::to_string(line) + ":" + std::to_string(column);
}

SyntaxError::SyntaxError(Location location, const std::string& message)
    : Error(location.known() ? location.str() + ": " + message : message),
      location_(std::move(location)),
      message_(message)
{
}

std::optional<double> parse_number(std::string_view text)
{
    text = trim(text);
    if (!is_decimal(text))
        return std::nullopt;
    return std::strtod(std::string(text).c_str(), nullptr);
}

std::optional<std::vector<double>> parse_number_list(std::string_view text)
{
    std::vector<double> numbers;
    while (true) {
        auto comma = text.find(',');
        auto item = text.substr(0, comma);

        // Drop a backslash line join around the number
        while (!item.empty() && (item.front() == '\\' || std::isspace(static_cast<unsigned char>(item.front()))))
            item.remove_prefix(1);
        while (!item.empty() && (item.back() == '\\' || std::isspace(static_cast<unsigned char>(item.back()))))
            item.remove_suffix(1);

        auto number = parse_number(item);
        if (!number)
            return std::nullopt;
        numbers.push_back(*number);
        if (comma == std::string_view::npos)
            break;
        text.remove_prefix(comma + 1);
    }
    return numbers;
}

std::string format_number(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

Value Value::number(double value)
{
    return Value(format_number(value), false);
}

Value Value::string(std::string text)
{
    return Value(std::move(text), true);
}

Value Value::word(std::string text)
{
    return Value(std::move(text), false);
}

void Value::append_token(std::string_view text, bool quoted)
{
    if (quoted_) {
        text_.insert(text_.begin(), '"');
        text_.push_back('"');
        quoted_ = false;
    }
    text_.push_back(' ');
    if (quoted)
        text_.push_back('"');
    text_.append(text);
    if (quoted)
        text_.push_back('"');
}

std::optional<double> Value::to_number() const
{
    return parse_number(text_);
}

std::optional<std::vector<double>> Value::to_numbers() const
{
    return parse_number_list(text_);
}

const char* kind_name(Kind kind)
{
    switch (kind) {
    case Kind::group: return "group";
    case Kind::simple_attribute: return "simple attribute";
    case Kind::complex_attribute: return "complex attribute";
    case Kind::define: return "define";
    }
    return "node";
}

Node::Node(Kind kind, std::string name, std::vector<Value> values)
    : kind(kind), name(std::move(name)), values(std::move(values))
{
}

std::string Node::first_name() const
{
    return values.empty() ? std::string() : values.front().text();
}

std::string Node::label() const
{
    if (!is_group())
        return name;

    std::string text = name + "(";
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i > 0)
            text += ",";
        text += values[i].text();
    }
    return text + ")";
}

std::unique_ptr<Node> Node::clone() const
{
    auto copy = std::make_unique<Node>(kind, name, values);
    copy->comments = comments;
    copy->trailing_comments = trailing_comments;
    copy->location = location;
    copy->blank_line_before = blank_line_before;
    copy->children.reserve(children.size());
    for (const auto& child : children)
        copy->children.push_back(child->clone());
    return copy;
}

Node& Node::adopt(std::unique_ptr<Node> child)
{
    // Move waiting comments in front of the new node
    if (!trailing_comments.empty()) {
        child->comments.insert(child->comments.begin(),
                               std::make_move_iterator(trailing_comments.begin()),
                               std::make_move_iterator(trailing_comments.end()));
        trailing_comments.clear();
    }
    children.push_back(std::move(child));
    return *children.back();
}

Node& Node::append(std::unique_ptr<Node> child)
{
    if (!is_group())
        throw Error("cannot add " + child->label() + " to attribute " + name);
    return adopt(std::move(child));
}

Node& Node::add_group(std::string type, std::vector<std::string> names)
{
    std::vector<Value> arguments;
    arguments.reserve(names.size());
    for (auto& text : names)
        arguments.push_back(Value::string(std::move(text)));
    return append(std::make_unique<Node>(Kind::group, std::move(type), std::move(arguments)));
}

Node& Node::add_attribute(std::string name, double number)
{
    return add_attribute(std::move(name), Value::number(number));
}

Node& Node::add_attribute(std::string name, Value value)
{
    std::vector<Value> values;
    values.push_back(std::move(value));
    return append(std::make_unique<Node>(Kind::simple_attribute, std::move(name), std::move(values)));
}

Node& Node::add_string(std::string name, std::string text)
{
    return add_attribute(std::move(name), Value::string(std::move(text)));
}

Node& Node::add_word(std::string name, std::string text)
{
    return add_attribute(std::move(name), Value::word(std::move(text)));
}

Node& Node::add_complex(std::string name, std::vector<Value> values)
{
    return append(std::make_unique<Node>(Kind::complex_attribute, std::move(name), std::move(values)));
}

Node& Node::add_define(std::string name, std::string group, std::string type)
{
    std::vector<Value> values{Value::word(std::move(name)), Value::word(std::move(group)),
                              Value::word(std::move(type))};
    return append(std::make_unique<Node>(Kind::define, "define", std::move(values)));
}

Node& Node::add_comment(std::string text)
{
    if (!is_group())
        throw Error("cannot add a comment inside attribute " + name);

    // Wrap bare text as a block comment
    if (text.rfind("/*", 0) != 0 && text.rfind("//", 0) != 0)
        text = "/* " + text + " */";
    trailing_comments.push_back(Comment{std::move(text), {}, false});
    return *this;
}

Node& Node::set_attribute(std::string name, double number)
{
    if (Node* attribute = find_attribute(name); attribute && attribute->kind == Kind::simple_attribute) {
        attribute->values.assign(1, Value::number(number));
        return *attribute;
    }
    return add_attribute(std::move(name), number);
}

std::vector<Node*> Node::groups(std::string_view type)
{
    return groups_of(*this, type);
}

std::vector<const Node*> Node::groups(std::string_view type) const
{
    return groups_of(*this, type);
}

Node* Node::find_group(std::string_view type, std::string_view name)
{
    return find_group_in(*this, type, name);
}

const Node* Node::find_group(std::string_view type, std::string_view name) const
{
    return find_group_in(*this, type, name);
}

Node& Node::group(std::string_view type, std::string_view name)
{
    return const_cast<Node&>(static_cast<const Node&>(*this).group(type, name));
}

const Node& Node::group(std::string_view type, std::string_view name) const
{
    if (const Node* found = find_group(type, name))
        return *found;
    throw Error(describe(*this) + " has no " + std::string(type) + "(" + std::string(name) + ")");
}

Node* Node::find_attribute(std::string_view name)
{
    return find_attribute_in(*this, name);
}

const Node* Node::find_attribute(std::string_view name) const
{
    return find_attribute_in(*this, name);
}

const Value& Node::value(std::string_view name) const
{
    const Node* attribute = find_attribute(name);
    if (!attribute)
        throw Error(describe(*this) + " has no attribute " + std::string(name));
    if (attribute->kind != Kind::simple_attribute || attribute->values.size() != 1)
        throw Error(describe(*attribute) + " is not a simple attribute");
    return attribute->values.front();
}

double Node::number(std::string_view name) const
{
    const Value& found = value(name);
    if (auto number = found.to_number())
        return *number;
    throw Error(describe(*find_attribute(name)) + " is not a number: '" + found.text() + "'");
}

const std::string& Node::text(std::string_view name) const
{
    return value(name).text();
}

Node& Document::library()
{
    return const_cast<Node&>(static_cast<const Document&>(*this).library());
}

const Node& Document::library() const
{
    for (const auto& child : root.children)
        if (child->is_group("library"))
            return *child;
    throw Error((path.empty() ? std::string("document") : path) + " has no library group");
}

Document make_library(std::string name)
{
    Document document;
    document.root.add_group("library", {std::move(name)});
    return document;
}

std::string describe(const Node& node)
{
    std::string text = node.label();
    if (node.location.known())
        text += " at " + node.location.str();
    return text;
}

std::string table_place(std::string_view cell, std::string_view pin, const Node& table)
{
    std::string text;
    if (!cell.empty())
        text += "cell " + std::string(cell) + ", ";
    if (!pin.empty())
        text += "pin " + std::string(pin) + ", ";
    return text + "table " + table.name;
}

} // namespace chalk::liberty
