/* Layouts that the reader's inline path leaves to the statement reader.
   The numbers are made up. */
library (unusual) {
    time_unit : "1ns" ;
    nom_voltage : 1.8 /* volts */ ;
    voltage_map ("VPWR", 1.8)
    lu_table_template (del_1_2)
    {
        index_1 ("1, 2") ;
        index_2 ( \
            "1, 2" ) ;
    }
    cell (a) {
        area : 1.0 // one site
        pin (A) {
            direction : input ;
        } ;
        pin (Y) {
            direction : output ; function : "!A" ;
            timing () {
                related_pin : /* the input */ "A" ;
                cell_rise (del_1_2) {
                    values ("0.1, 0.2", /* the second
                                           row */ "0.3, 0.4") ;
                }
            }

            ;
        }
    }
}
