library ("cutab_broken") {
    time_unit : "1ns";
    cell ("small_inv") {
        area : 3.7536000000 1.25;
    }
}
