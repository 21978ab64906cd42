/* Unquoted function whose parenthesis is never closed */
library ("paren_unclosed") {
    cell ("and_or") {
        pin ("X") {
            direction : output;
            function : A&(B|C;
        }
    }
}
