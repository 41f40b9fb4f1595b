library (defines) {
    define(def_sim_opt,library,string);
    define ("my_float", "cell", "float") ;
    define(sim_opt,timing,string);
    def_sim_opt : "runlvl=5";
    cell (A) {
        my_float : 2.5;
    }
}
