/*------------------------------------------------------------------------------
 * second_flop_only.lib
 * dfxtp_1 without its hold tables, and no latch
 *----------------------------------------------------------------------------*/

library (tspc_test__second_flop_only) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);

    lu_table_template (delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
        index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
    }
    lu_table_template (constraint) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.01, 0.15, 1.5");
        index_2 ("0.01, 0.1, 0.5");
    }

    cell ("sky130_fd_sc_hs__dfxtp_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint) {
                    values ("0.0601, 0.0565, 0.0405", \
                            "0.0671, 0.0635, 0.0475", \
                            "0.1346, 0.131, 0.115");
                }
                fall_constraint (constraint) {
                    values ("0.1017, 0.099, 0.087", \
                            "0.1297, 0.127, 0.115", \
                            "0.3997, 0.397, 0.385");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay) {
                    values ("0.156, 0.162, 0.182, 0.234, 0.394", \
                            "0.168, 0.174, 0.194, 0.246, 0.406", \
                            "0.212, 0.218, 0.238, 0.29, 0.45", \
                            "0.352, 0.358, 0.378, 0.43, 0.59", \
                            "0.752, 0.758, 0.778, 0.83, 0.99");
                }
                cell_fall (delay) {
                    values ("0.1745, 0.179, 0.194, 0.233, 0.353", \
                            "0.1835, 0.188, 0.203, 0.242, 0.362", \
                            "0.2165, 0.221, 0.236, 0.275, 0.395", \
                            "0.3215, 0.326, 0.341, 0.38, 0.5", \
                            "0.6215, 0.626, 0.641, 0.68, 0.8");
                }
            }
        }
    }
}
