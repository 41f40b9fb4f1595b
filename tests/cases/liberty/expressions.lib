library (expressions) {
    voltage_map (VDD, 1.8);
    nom_voltage : 1.8 * 0.5 ;
    input_voltage (cmos) {
        vil : 0.3 * VDD ;
        vih : VDD*0.7 ;
        vimin : -0.3 ;
        vimax : VDD + 0.3 ;
    }
    output_voltage (cmos) {
        vol : 0.0 ;
        voh : (VDD - 0.1) / 2 ;
        vomin : - 0.3;
        vomax : VDD+0.3;
    }
}
