library ("cutab_small") {
    time_unit : "1ns"
    nom_voltage : 1.8000000000 // nominal
    technology("cmos")
    cell ("small_inv") {
        area : 3.7536000000
    }
}
