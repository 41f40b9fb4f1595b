library(quoting){
    delay_model : table_lookup;
    time_unit : 1ns;
    leakage_power_unit : "1nW";
    default_wire_load_mode : top
    revision : 1.0
    bus_naming_style : "%s[%d]" ;
    capacitive_load_unit(1.0000000000, "pf")
    type (bus4) {
        base_type : array ;
        data_type : bit ;
        bit_width : 4 ;
        bit_from : 3 ;
        bit_to : 0 ;
    }
    cell(A){
        area:2;
        dont_use : true ;
        bus (D) {
            bus_type : bus4 ;
            pin (D[3:0]) { direction : input ; }
            pin (D[1]) { capacitance : 0.002 ; }
        }
        pin("Y"){direction:output;function:"(A&B) | !C";}
        pin ( Z ) { direction : "output" ; function : "A^B" ; }
    }
}
