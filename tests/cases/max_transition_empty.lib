/*------------------------------------------------------------------------------
 * max_transition_empty.lib
 * Made-up Liberty file that holds no cell
 *----------------------------------------------------------------------------*/

library (max_transition_test__tt_025C_1v80) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
}
