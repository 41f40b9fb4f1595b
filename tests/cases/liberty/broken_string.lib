library ("broken") {
    cell ("A") {
        pin ("Y") {
            function : "A&B;
        }
    }
}
