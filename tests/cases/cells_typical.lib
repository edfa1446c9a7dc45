/*------------------------------------------------------------------------------
 * cells_typical.lib
 * Made-up tables for the Liberty reader and model tests
 *----------------------------------------------------------------------------*/

library (tspc_test__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0.0);

    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.001, 0.01, 0.05");
    }
    lu_table_template (delay_3) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.1, 0.5");
    }
    lu_table_template (constraint_3x3) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.01, 0.1, 0.5");
    }
    lu_table_template (width_3) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.1, 0.5");
    }

    /* n-latch, transparent while CLK is high */
    cell ("tspc_hs__nlatch_1") {
        area : 14.386;
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : primary_ground; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : primary_power; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
        latch ("IQ", "IQ_N") {
            enable : "CLK";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0020;
            timing () {
                related_pin : "CLK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.040, 0.050, 0.080", \
                            "0.045, 0.055, 0.085", \
                            "0.060, 0.070, 0.100");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.050, 0.060, 0.090", \
                            "0.055, 0.065, 0.095", \
                            "0.070, 0.080, 0.110");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.020, -0.015, 0.000", \
                            "-0.018, -0.012, 0.004", \
                            "-0.010, -0.005, 0.010");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.010, -0.005, 0.010", \
                            "-0.008, -0.002, 0.014", \
                            "0.000, 0.005, 0.020");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0025;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.100, 0.140, 0.300", \
                            "0.120, 0.160, 0.320", \
                            "0.200, 0.240, 0.400");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.090, 0.120, 0.260", \
                            "0.110, 0.140, 0.280", \
                            "0.190, 0.220, 0.360");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.110, 0.150, 0.310", \
                            "0.130, 0.170, 0.330", \
                            "0.210, 0.250, 0.410");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.100, 0.130, 0.270", \
                            "0.120, 0.150, 0.290", \
                            "0.200, 0.230, 0.370");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }

    /* p-latch, transparent while CLK is low; its CLK arc has no cell_fall */
    cell ("tspc_hs__platch_1") {
        area : 14.386;
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : primary_ground; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : primary_power; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
        latch ("IQ", "IQ_N") {
            enable : "!CLK";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0020;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.050, 0.060, 0.090", \
                            "0.055, 0.066, 0.095", \
                            "0.070, 0.080, 0.110");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.040, 0.050, 0.080", \
                            "0.045, 0.054, 0.085", \
                            "0.060, 0.070, 0.100");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.010, -0.005, 0.010", \
                            "-0.008, -0.003, 0.014", \
                            "0.000, 0.005, 0.020");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.020, -0.015, 0.000", \
                            "-0.018, -0.011, 0.004", \
                            "-0.010, -0.005, 0.010");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0024;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.095, 0.135, 0.295", \
                            "0.115, 0.155, 0.315", \
                            "0.195, 0.235, 0.395");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.085, 0.115, 0.255", \
                            "0.105, 0.135, 0.275", \
                            "0.185, 0.215, 0.355");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : falling_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.105, 0.145, 0.305", \
                            "0.125, 0.165, 0.325", \
                            "0.205, 0.245, 0.405");
                }
                rise_transition (scalar) { values ("0.050"); }
            }
        }
    }

    /* Rising-edge flip-flop */
    cell ("tspc_hs__dff_1") {
        area : 19.181;
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : primary_ground; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : primary_power; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0020;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.060, 0.070, 0.100", \
                            "0.065, 0.075, 0.105", \
                            "0.080, 0.090, 0.120");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.070, 0.080, 0.110", \
                            "0.075, 0.085, 0.115", \
                            "0.090, 0.100, 0.130");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.030, -0.025, -0.010", \
                            "-0.028, -0.022, -0.006", \
                            "-0.020, -0.015, 0.000");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.025, -0.020, -0.005", \
                            "-0.023, -0.017, -0.001", \
                            "-0.015, -0.010, 0.005");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0030;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (width_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.080, 0.100, 0.180");
                }
                fall_constraint (width_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.090, 0.110, 0.190");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.100, 0.120, 0.200", \
                            "0.110, 0.130, 0.210", \
                            "0.140, 0.160, 0.240");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.090, 0.120, 0.260", \
                            "0.110, 0.140, 0.280", \
                            "0.190, 0.220, 0.360");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }

    /* Dynamic NAND2 merged with an n-latch; A and B may only rise while CLK is high */
    cell ("tspc_hs__nand2_nlatch_1") {
        area : 15.984;
        evaluation_inputs : "A B";
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : primary_ground; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : primary_power; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
        latch ("IQ", "IQ_N") {
            enable : "CLK";
            data_in : "A&B";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.030, 0.040, 0.070", \
                            "0.035, 0.045, 0.075", \
                            "0.050, 0.060, 0.090");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.010, 0.015, 0.030", \
                            "0.012, 0.018, 0.034", \
                            "0.020, 0.025, 0.040");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.045, 0.055, 0.085", \
                            "0.050, 0.060, 0.090", \
                            "0.065, 0.075, 0.105");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.015, -0.010, 0.005", \
                            "-0.013, -0.007, 0.009", \
                            "-0.005, 0.000, 0.015");
                }
            }
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0019;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.032, 0.042, 0.072", \
                            "0.037, 0.047, 0.077", \
                            "0.052, 0.062, 0.092");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.011, 0.016, 0.031", \
                            "0.013, 0.019, 0.035", \
                            "0.021, 0.026, 0.041");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.047, 0.057, 0.087", \
                            "0.052, 0.062, 0.092", \
                            "0.067, 0.077, 0.107");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0026;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.120, 0.160, 0.320", \
                            "0.140, 0.180, 0.340", \
                            "0.220, 0.260, 0.420");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.110, 0.140, 0.280", \
                            "0.130, 0.160, 0.300", \
                            "0.210, 0.240, 0.380");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.125, 0.165, 0.325", \
                            "0.145, 0.185, 0.345", \
                            "0.225, 0.265, 0.425");
                }
                /* indices from the template */
                cell_fall (delay_3x3) {
                    values ("0.115, 0.145, 0.285", \
                            "0.135, 0.165, 0.305", \
                            "0.215, 0.245, 0.385");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.130, 0.170, 0.330", \
                            "0.150, 0.190, 0.350", \
                            "0.230, 0.270, 0.430");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.120, 0.150, 0.290", \
                            "0.140, 0.170, 0.310", \
                            "0.220, 0.250, 0.390");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }

    /* Combinational cell over every operator of Liberty functions */
    cell ("tspc_test__logic") {
        area : 5.0;
        pin ("A") { direction : input; capacitance : 0.0015; }
        pin ("B") { direction : input; capacitance : 0.0015; }
        pin ("C") { direction : input; capacitance : 0.0015; }
        pin ("Y") {
            direction : output;
            function : "A B^C' + !(A|C) * B & A'";
            timing () {
                related_pin : "A B C";
                timing_sense : non_unate;
                cell_rise (delay_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.040, 0.050, 0.080");
                }
                cell_fall (delay_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.035, 0.045, 0.070");
                }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
}
