library ("cutab_broken") {
    time_unit : "1ns";
    /* cells follow
    cell ("small_inv") {
        area : 3.7536000000;
    }
}
