/*------------------------------------------------------------------------------
 * figures.lib
 * Made-up flip-flops for the datasheet figure reader
 *----------------------------------------------------------------------------*/

library (figures_test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    leakage_power_unit : "1nW";

    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    lu_table_template (constraint_2x2) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.15, 1.5");
        index_2 ("0.1, 0.5");
    }

    /* the larger setup is in the first timing group */
    cell ("first_larger") {
        area : 19.5;
        cell_leakage_power : 0.8;
        pin ("D") {
            direction : input;
            capacitance : 0.0023;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) { values ("0.250, 0.3", "0.4, 0.5"); }
                fall_constraint (constraint_2x2) { values ("0.200, 0.3", "0.4, 0.5"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) { values ("0.150, 0.3", "0.4, 0.5"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_2x2) { values ("-0.120, 0.3", "0.4, 0.5"); }
                fall_constraint (constraint_2x2) { values ("-0.130, 0.3", "0.4, 0.5"); }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0047;
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
                cell_fall (delay_2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
            }
        }
    }

    /* the same with the larger setup in the second timing group */
    cell ("second_larger") {
        area : 19.5;
        cell_leakage_power : 0.8;
        pin ("D") {
            direction : input;
            capacitance : 0.0023;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) { values ("0.150, 0.3", "0.4, 0.5"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) { values ("0.250, 0.3", "0.4, 0.5"); }
                fall_constraint (constraint_2x2) { values ("0.200, 0.3", "0.4, 0.5"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint (constraint_2x2) { values ("-0.130, 0.3", "0.4, 0.5"); }
                rise_constraint (constraint_2x2) { values ("-0.120, 0.3", "0.4, 0.5"); }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0047;
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
                cell_fall (delay_2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
            }
        }
    }
}
