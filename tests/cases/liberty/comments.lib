/* A file comment
   over several lines, before the library group. */
library ("comments") { /* after the brace */
    time_unit : "1ns" ; /* after a statement */
    /* before a statement */
    voltage_unit : "1V";
    // a line comment
    capacitive_load_unit (1, pf); // a line comment after a statement
    /* a comment with { braces } ; semicolons : colons and "quotes" */
    cell ("A") {
        area : 1.5 /* inside a statement */ ;
    }
}
/* trailing comment */
