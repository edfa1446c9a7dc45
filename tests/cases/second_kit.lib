/*------------------------------------------------------------------------------
 * second_kit.lib
 * Made-up kit flop tables in ps and fF on a coarse grid
 *----------------------------------------------------------------------------*/

library (tspc_test__second_kit) {
    delay_model : table_lookup;
    time_unit : "1ps";
    capacitive_load_unit (1, ff);

    lu_table_template (delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 100, 1000");
        index_2 ("1, 10, 100");
    }
    lu_table_template (constraint) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("5, 100, 1000");
        index_2 ("5, 500, 2000");
    }

    /* The lines of second_ours.lib in other units. The constraint tables
     * take the clock slew as index_1, the other way round from there. */
    cell ("sky130_fd_sc_hs__dfxtp_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint) {
                    values ("60.05, 84.8, 159.8", \
                            "56.25, 81, 156", \
                            "20.25, 45, 120");
                }
                fall_constraint (constraint) {
                    values ("100.85, 199.85, 499.85", \
                            "98, 197, 497", \
                            "71, 170, 470");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint) {
                    values ("-19.95, -24.9, -39.9", \
                            "-18.05, -23, -38", \
                            "-0.05, -5, -20");
                }
                fall_constraint (constraint) {
                    values ("-30.95, -129.95, -429.95", \
                            "-30, -129, -429", \
                            "-21, -120, -420");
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
                    values ("158, 194, 554", \
                            "194, 230, 590", \
                            "554, 590, 950");
                }
                cell_fall (delay) {
                    values ("176, 203, 473", \
                            "203, 230, 500", \
                            "473, 500, 770");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hs__dlxtp_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (constraint) {
                    values ("60.05, 84.8, 159.8", \
                            "56.25, 81, 156", \
                            "20.25, 45, 120");
                }
                fall_constraint (constraint) {
                    values ("100.85, 199.85, 499.85", \
                            "98, 197, 497", \
                            "71, 170, 470");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint) {
                    values ("-19.95, -24.9, -39.9", \
                            "-18.05, -23, -38", \
                            "-0.05, -5, -20");
                }
                fall_constraint (constraint) {
                    values ("-30.95, -129.95, -429.95", \
                            "-30, -129, -429", \
                            "-21, -120, -420");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                cell_rise (delay) {
                    values ("158, 194, 554", \
                            "194, 230, 590", \
                            "554, 590, 950");
                }
                cell_fall (delay) {
                    values ("176, 203, 473", \
                            "203, 230, 500", \
                            "473, 500, 770");
                }
            }
        }
    }
}
