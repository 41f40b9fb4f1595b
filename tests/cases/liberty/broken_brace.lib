library ("broken") {
    cell ("A") {
        area : 1.5;
        pin ("Y") {
            direction : output;
        }
    }
