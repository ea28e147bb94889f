library ("cutab_broken") {
    time_unit : "1ns";
    cell ("small_inv") {
        area : ;
    }
}
