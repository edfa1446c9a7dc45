/*------------------------------------------------------------------------------
 * retention_clock.lib
 * Made-up CLK max_transition for the retention bench
 *----------------------------------------------------------------------------*/

library (retention_test__tt_025C_1v80) {
    time_unit : "1ps";
    cell (tspc_hs__nlatch_1) {
        pin (D) {
            direction : input;
            max_transition : 1500;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            max_transition : 250;
        }
    }
    cell (tspc_hs__platch_1) {
        pin (D) {
            direction : input;
            max_transition : 1500;
        }
        pin (CLK) {
            direction : input;
            clock : true;
        }
    }
}
