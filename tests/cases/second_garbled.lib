/*------------------------------------------------------------------------------
 * second_garbled.lib
 * Flop delay table whose values string is never closed
 *----------------------------------------------------------------------------*/

library (tspc_test__second_garbled) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hs__dfxtp_1") {
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay) {
                    index_1 ("0.01, 0.04");
                    index_2 ("0.0005, 0.002");
                    values ("0.156, 0.162", \
                            "0.168, 0.174);
                }
            }
        }
    }
}
