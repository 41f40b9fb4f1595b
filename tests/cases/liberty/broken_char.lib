library ("broken") {
    time_unit : "1ns";
    cell ("A") {
        area : 1.5 @ 2;
    }
}
