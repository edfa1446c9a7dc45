/*------------------------------------------------------------------------------
 * values_count.lib
 * Delay table with one value short in its second row
 *----------------------------------------------------------------------------*/

library (tspc_test__values_count) {
    time_unit : "1ns";
    cell ("tspc_hs__nlatch_1") {
        latch ("IQ", "IQ_N") {
            enable : "CLK";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
        }
        pin ("CLK") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.100, 0.140, 0.300", \
                            "0.120, 0.160", \
                            "0.200, 0.240, 0.400");
                }
            }
        }
    }
}
