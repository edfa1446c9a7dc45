/*------------------------------------------------------------------------------
 * max_transition.lib
 * Made-up CLK limits for the max_transition tests
 *----------------------------------------------------------------------------*/

library (max_transition_test__ff_n40C_1v95) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");

    cell (tspc_test__flop_1) {
        pin (D) {
            direction : input;
            max_transition : 1.5;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            max_transition : 0.412;
        }
        pin (Q) {
            direction : output;
        }
    }

    cell (tspc_test__latch_1) {
        pin (D) {
            direction : input;
            max_transition : 1.5;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            max_transition : 0.35;
        }
        pin (Q) {
            direction : output;
        }
    }

    cell (tspc_test__gate_1) {
        pin (A) {
            direction : input;
            max_transition : 1.5;
        }
        pin (Y) {
            direction : output;
        }
    }
}
