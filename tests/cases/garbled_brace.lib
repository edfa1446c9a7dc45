/*------------------------------------------------------------------------------
 * garbled_brace.lib
 * Latch whose D pin group lacks its closing brace
 *----------------------------------------------------------------------------*/

library (tspc_test__garbled) {
    time_unit : "1ns";
    cell ("tspc_hs__nlatch_1") {
        latch ("IQ", "IQ_N") {
            enable : "CLK";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0020;

        pin ("CLK") {
            direction : input;
            capacitance : 0.0025;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
