// Liberty content checks
#pragma once

#include "liberty/tree.hpp"

#include <cstddef>
#include <iostream>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace chalk::liberty {

// What the checks read on past, such as a table whose template is missing
struct Warning {
    Location location;
    std::string message;

    // FILE:LINE:COLUMN: warning: message
    std::string str() const;
};

// Check what the grammar alone lets through: table sizes against their
// index, template names, and numbers where Liberty wants a number. The first
// fault throws SyntaxError with its FILE:LINE:COLUMN, and the warnings come
// back in file order.
std::vector<Warning> validate(const Document& document);

// Read a Liberty file (plain or .gz) and validate it, as every command does,
// and print each warning on a line of WARNINGS
Document read_checked(const std::string& path, std::ostream& warnings = std::cerr);

// Count of the numbers in a comma-separated list, read exactly as
// parse_number_list reads it but without converting. On failure BAD, when
// given, is set to the first item that is not a number.
std::optional<std::size_t> count_number_list(std::string_view text, std::string_view* bad = nullptr);

} // namespace chalk::liberty
