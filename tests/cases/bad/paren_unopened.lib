/* Unquoted clocked_on with one closing parenthesis too many */
library ("paren_unopened") {
    cell ("dff") {
        ff ("IQ","IQN") {
            clocked_on : (CLK));
            next_state : "D";
        }
    }
}
