// Capacitance annotation
#pragma once

#include "liberty/tree.hpp"
#include "ops/measurements.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace chalk::ops {

// Capacitance model a library variant keeps. every keeps all forms.
enum class Form { every, capacitance, rise_fall, range };

// capacitance, rise_fall or range; anything else throws
Form parse_form(const std::string& text);
const char* form_name(Form form);

// Attributes that make up a form, empty for every
std::vector<std::string> form_attributes(Form form);

// Groups that may carry pin capacitance, in file order: pins, and buses and
// bundles followed by their pins
std::vector<liberty::Node*> carriers_of(liberty::Node& cell);

// Drop the capacitance attributes of CARRIER outside KEEP and return their
// count. Comments in front of a dropped attribute move to the node after
// it, so none is lost.
std::size_t remove_others(liberty::Node& carrier, const std::vector<std::string>& keep);

struct AnnotateCounts {
    std::size_t replaced = 0;
    std::size_t added = 0;
    std::size_t removed = 0;
    std::size_t pins = 0;
};

// Set each measurement on its pin, in the library's capacitance unit and
// written with %.10g. An attribute the pin has is replaced in place, and a
// new one goes after the pin's last capacitance attribute, or else after
// direction. Then, unless FORM is every, each pin that carries any
// capacitance attribute keeps exactly those of FORM. Every cell and pin is
// looked up before the tree is changed, but a later error (a pin left
// without FORM) can leave the tree half done, so it must not be written.
AnnotateCounts annotate(liberty::Document& document, const std::vector<Measurement>& measurements, Form form);

} // namespace chalk::ops
