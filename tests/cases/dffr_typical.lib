/*------------------------------------------------------------------------------
 * dffr_typical.lib
 * Made-up tables of the flip-flop with reset, in the characteriser's form
 *----------------------------------------------------------------------------*/
library (tspc_test__tt_025C_1v80) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.80;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        temperature : 25;
        voltage : 1.80;
    }
    default_operating_conditions : tt_025C_1v80;
    voltage_map (VPWR, 1.80);
    voltage_map (VPB, 1.80);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    lu_table_template (delay_5x5) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
        index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
    }
    lu_table_template (constraint_3x3) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.01, 0.15, 1.5");
        index_2 ("0.01, 0.1, 0.5");
    }
    power_lut_template (energy_5x5) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
        index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
    }
    power_lut_template (energy_5) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    }
    lu_table_template (pulse_3) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.15, 1.5");
    }
    cell (tspc_hs__dffr_1) {
        area : 33.5664;
        leakage_power () {
            when : "!D&!CLK&!RESET_B";
            value : 1;
        }
        leakage_power () {
            when : "!D&!CLK&RESET_B";
            value : 1;
        }
        leakage_power () {
            when : "!D&CLK&!RESET_B";
            value : 1;
        }
        leakage_power () {
            when : "!D&CLK&RESET_B";
            value : 1;
        }
        leakage_power () {
            when : "D&!CLK&!RESET_B";
            value : 1;
        }
        leakage_power () {
            when : "D&!CLK&RESET_B";
            value : 1;
        }
        leakage_power () {
            when : "D&CLK&!RESET_B";
            value : 1;
        }
        leakage_power () {
            when : "D&CLK&RESET_B";
            value : 1;
        }
        cell_leakage_power : 1;
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VNB) {
            pg_type : primary_ground;
            voltage_name : VNB;
        }
        pg_pin (VPB) {
            pg_type : primary_power;
            voltage_name : VPB;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin (D) {
            direction : input;
            max_transition : 1.5;
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : 0.001;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            internal_power () {
                rise_power (energy_5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.001, 0.002, 0.003, 0.004, 0.005");
                }
                fall_power (energy_5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.001, 0.002, 0.003, 0.004, 0.005");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.1, 0.12, 0.14", \
                            "0.16, 0.18, 0.2", \
                            "0.22, 0.24, 0.26");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.1, 0.12, 0.14", \
                            "0.16, 0.18, 0.2", \
                            "0.22, 0.24, 0.26");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.05, -0.06, -0.07", \
                            "-0.08, -0.09, -0.1", \
                            "-0.11, -0.12, -0.13");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.05, -0.06, -0.07", \
                            "-0.08, -0.09, -0.1", \
                            "-0.11, -0.12, -0.13");
                }
            }
        }
        pin (CLK) {
            direction : input;
            clock : true;
            max_transition : 0.523;
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : 0.001;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            internal_power () {
                rise_power (energy_5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.001, 0.002, 0.003, 0.004, 0.005");
                }
                fall_power (energy_5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.001, 0.002, 0.003, 0.004, 0.005");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            max_transition : 1.5;
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : 0.001;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            internal_power () {
                rise_power (energy_5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.001, 0.002, 0.003, 0.004, 0.005");
                }
                fall_power (energy_5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.001, 0.002, 0.003, 0.004, 0.005");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.1, 0.12, 0.14", \
                            "0.16, 0.18, 0.2", \
                            "0.22, 0.24, 0.26");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("-0.05, -0.06, -0.07", \
                            "-0.08, -0.09, -0.1", \
                            "-0.11, -0.12, -0.13");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint (pulse_3) {
                    index_1 ("0.01, 0.15, 1.5");
                    values ("0.104, 0.216, 0.626");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.06;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("111, 112, 113, 114, 115", \
                            "121, 122, 123, 124, 125", \
                            "131, 132, 133, 134, 135", \
                            "141, 142, 143, 144, 145", \
                            "151, 152, 153, 154, 155");
                }
                fall_power (energy_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("111, 112, 113, 114, 115", \
                            "121, 122, 123, 124, 125", \
                            "131, 132, 133, 134, 135", \
                            "141, 142, 143, 144, 145", \
                            "151, 152, 153, 154, 155");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power (energy_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("111, 112, 113, 114, 115", \
                            "121, 122, 123, 124, 125", \
                            "131, 132, 133, 134, 135", \
                            "141, 142, 143, 144, 145", \
                            "151, 152, 153, 154, 155");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("0.111, 0.112, 0.113, 0.114, 0.115", \
                            "0.121, 0.122, 0.123, 0.124, 0.125", \
                            "0.131, 0.132, 0.133, 0.134, 0.135", \
                            "0.141, 0.142, 0.143, 0.144, 0.145", \
                            "0.151, 0.152, 0.153, 0.154, 0.155");
                }
                rise_transition (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("0.111, 0.112, 0.113, 0.114, 0.115", \
                            "0.121, 0.122, 0.123, 0.124, 0.125", \
                            "0.131, 0.132, 0.133, 0.134, 0.135", \
                            "0.141, 0.142, 0.143, 0.144, 0.145", \
                            "0.151, 0.152, 0.153, 0.154, 0.155");
                }
                cell_fall (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("0.111, 0.112, 0.113, 0.114, 0.115", \
                            "0.121, 0.122, 0.123, 0.124, 0.125", \
                            "0.131, 0.132, 0.133, 0.134, 0.135", \
                            "0.141, 0.142, 0.143, 0.144, 0.145", \
                            "0.151, 0.152, 0.153, 0.154, 0.155");
                }
                fall_transition (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("0.111, 0.112, 0.113, 0.114, 0.115", \
                            "0.121, 0.122, 0.123, 0.124, 0.125", \
                            "0.131, 0.132, 0.133, 0.134, 0.135", \
                            "0.141, 0.142, 0.143, 0.144, 0.145", \
                            "0.151, 0.152, 0.153, 0.154, 0.155");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("0.161, 0.162, 0.163, 0.164, 0.165", \
                            "0.171, 0.172, 0.173, 0.174, 0.175", \
                            "0.181, 0.182, 0.183, 0.184, 0.185", \
                            "0.191, 0.192, 0.193, 0.194, 0.195", \
                            "0.201, 0.202, 0.203, 0.204, 0.205");
                }
                fall_transition (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.007, 0.02, 0.06");
                    values ("0.111, 0.112, 0.113, 0.114, 0.115", \
                            "0.121, 0.122, 0.123, 0.124, 0.125", \
                            "0.131, 0.132, 0.133, 0.134, 0.135", \
                            "0.141, 0.142, 0.143, 0.144, 0.145", \
                            "0.151, 0.152, 0.153, 0.154, 0.155");
                }
            }
        }
    }
}
