library ("crlf") {
    time_unit : "1ns";
    values ("1, 2", \
        "3, 4");
}
