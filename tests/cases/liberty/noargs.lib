library ("noargs") {
    cell ("A") {
        leakage_power () {
            value : 0.0085;
            when : "D&GATE";
        }
        leakage_power () {
            value : 0.0071;
        }
        pin ("Y") {
            internal_power () {
                fall_power (scalar) {
                    values ("0.0");
                }
            }
            timing() {
                related_pin : "A";
            }
        }
        test_cell () {
        }
    }
}
