/* Unquoted function whose parentheses span two lines without a backslash join */
library ("paren_two_lines") {
    cell ("and_or") {
        pin ("X") {
            direction : output;
            function : A&(B
                         |C);
        }
    }
}
