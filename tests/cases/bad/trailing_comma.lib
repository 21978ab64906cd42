/* Complex attribute with a comma before its closing parenthesis, which OpenSTA refuses */
library ("trailing_comma") {
    delay_model : "table_lookup";
    area_parameters (3.0, 5.5, );
    cell ("inv") {
        area : 3.7536000000;
    }
}
