/*------------------------------------------------------------------------------
 * cells_slow.lib
 * Made-up tables for the Liberty reader and model tests
 *----------------------------------------------------------------------------*/

library (tspc_test__ss_100C_1v60) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.6;
    nom_temperature : 100.0;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6);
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
                    values ("0.0600, 0.0750, 0.1200", \
                            "0.0675, 0.0825, 0.1275", \
                            "0.0900, 0.1050, 0.1500");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.0750, 0.0900, 0.1350", \
                            "0.0825, 0.0975, 0.1425", \
                            "0.1050, 0.1200, 0.1650");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.0300, -0.0225, 0.0000", \
                            "-0.0270, -0.0180, 0.0060", \
                            "-0.0150, -0.0075, 0.0150");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.0150, -0.0075, 0.0150", \
                            "-0.0120, -0.0030, 0.0210", \
                            "0.0000, 0.0075, 0.0300");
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
                    values ("0.1500, 0.2100, 0.4500", \
                            "0.1800, 0.2400, 0.4800", \
                            "0.3000, 0.3600, 0.6000");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1350, 0.1800, 0.3900", \
                            "0.1650, 0.2100, 0.4200", \
                            "0.2850, 0.3300, 0.5400");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1650, 0.2250, 0.4650", \
                            "0.1950, 0.2550, 0.4950", \
                            "0.3150, 0.3750, 0.6150");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1500, 0.1950, 0.4050", \
                            "0.1800, 0.2250, 0.4350", \
                            "0.3000, 0.3450, 0.5550");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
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
                    values ("0.0750, 0.0900, 0.1350", \
                            "0.0825, 0.0990, 0.1425", \
                            "0.1050, 0.1200, 0.1650");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.0600, 0.0750, 0.1200", \
                            "0.0675, 0.0810, 0.1275", \
                            "0.0900, 0.1050, 0.1500");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.0150, -0.0075, 0.0150", \
                            "-0.0120, -0.0045, 0.0210", \
                            "0.0000, 0.0075, 0.0300");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.0300, -0.0225, 0.0000", \
                            "-0.0270, -0.0165, 0.0060", \
                            "-0.0150, -0.0075, 0.0150");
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
                    values ("0.1425, 0.2025, 0.4425", \
                            "0.1725, 0.2325, 0.4725", \
                            "0.2925, 0.3525, 0.5925");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1275, 0.1725, 0.3825", \
                            "0.1575, 0.2025, 0.4125", \
                            "0.2775, 0.3225, 0.5325");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : falling_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1575, 0.2175, 0.4575", \
                            "0.1875, 0.2475, 0.4875", \
                            "0.3075, 0.3675, 0.6075");
                }
                rise_transition (scalar) { values ("0.075"); }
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
                    values ("0.0900, 0.1050, 0.1500", \
                            "0.0975, 0.1125, 0.1575", \
                            "0.1200, 0.1350, 0.1800");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.1050, 0.1200, 0.1650", \
                            "0.1125, 0.1275, 0.1725", \
                            "0.1350, 0.1500, 0.1950");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.0450, -0.0375, -0.0150", \
                            "-0.0420, -0.0330, -0.0090", \
                            "-0.0300, -0.0225, 0.0000");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.0375, -0.0300, -0.0075", \
                            "-0.0345, -0.0255, -0.0015", \
                            "-0.0225, -0.0150, 0.0075");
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
                    values ("0.1200, 0.1500, 0.2700");
                }
                fall_constraint (width_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.1350, 0.1650, 0.2850");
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
                    values ("0.2000, 0.2600, 0.4000", \
                            "0.2200, 0.2800, 0.4200", \
                            "0.2600, 0.3200, 0.4600");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1350, 0.1800, 0.3900", \
                            "0.1650, 0.2100, 0.4200", \
                            "0.2850, 0.3300, 0.5400");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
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
                    values ("0.0450, 0.0600, 0.1050", \
                            "0.0525, 0.0675, 0.1125", \
                            "0.0750, 0.0900, 0.1350");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.0150, 0.0225, 0.0450", \
                            "0.0180, 0.0270, 0.0510", \
                            "0.0300, 0.0375, 0.0600");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.0675, 0.0825, 0.1275", \
                            "0.0750, 0.0900, 0.1350", \
                            "0.0975, 0.1125, 0.1575");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.0225, -0.0150, 0.0075", \
                            "-0.0195, -0.0105, 0.0135", \
                            "-0.0075, 0.0000, 0.0225");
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
                    values ("0.0480, 0.0630, 0.1080", \
                            "0.0555, 0.0705, 0.1155", \
                            "0.0780, 0.0930, 0.1380");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.0165, 0.0240, 0.0465", \
                            "0.0195, 0.0285, 0.0525", \
                            "0.0315, 0.0390, 0.0615");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.0705, 0.0855, 0.1305", \
                            "0.0780, 0.0930, 0.1380", \
                            "0.1005, 0.1155, 0.1605");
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
                    values ("0.1800, 0.2400, 0.4800", \
                            "0.2100, 0.2700, 0.5100", \
                            "0.3300, 0.3900, 0.6300");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1650, 0.2100, 0.4200", \
                            "0.1950, 0.2400, 0.4500", \
                            "0.3150, 0.3600, 0.5700");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1875, 0.2475, 0.4875", \
                            "0.2175, 0.2775, 0.5175", \
                            "0.3375, 0.3975, 0.6375");
                }
                /* indices from the template */
                cell_fall (delay_3x3) {
                    values ("0.1725, 0.2175, 0.4275", \
                            "0.2025, 0.2475, 0.4575", \
                            "0.3225, 0.3675, 0.5775");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1950, 0.2550, 0.4950", \
                            "0.2250, 0.2850, 0.5250", \
                            "0.3450, 0.4050, 0.6450");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.1800, 0.2250, 0.4350", \
                            "0.2100, 0.2550, 0.4650", \
                            "0.3300, 0.3750, 0.5850");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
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
                    values ("0.0600, 0.0750, 0.1200");
                }
                cell_fall (delay_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.0525, 0.0675, 0.1050");
                }
                rise_transition (scalar) { values ("0.075"); }
                fall_transition (scalar) { values ("0.060"); }
            }
        }
    }
}
