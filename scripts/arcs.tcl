#------------------------------------------------------------------------------
# arcs.tcl
# Input sequences that characterise each cell
#------------------------------------------------------------------------------

# Each sequence starts from the input levels of start, applies each change of
# path one step apart with quick edges, and ends in the measured change. The
# sequences of one table are its side states; the table keeps the slowest.
# A held phase is always entered through a clock edge of the path, never
# taken from the DC operating point, which can leave a dynamic node between
# the rails: at ff, Q of tspc_hs__nlatch_1 started at 0.81 V with CLK low and
# drew 27 uA, which the input energy of D then counted.
#
# A constraint sequence starts with one full clock cycle in its start state,
# so that every dynamic node has the level of steady clocking when the
# measured phase begins. From the DC operating point, y of
# tspc_hs__nand2_nlatch_1 falls at the first rising CLK and pulls the
# floating x down through the latch stage's gate, so that a rising A is
# captured earlier than in steady clocking.
#
# A constraint moves the data and clock changes apart by the searched value:
# for a setup the data change comes that long before the clock change, for a
# hold that long after. Larger values pass, and the table keeps the largest
# over the listed start states. The criterion is one of
#   arrives FROM  the output makes its edge (output), with a delay from the
#                 FROM change no more than 10 % over its delay when the data
#                 change lies far away
#   keeps         the output keeps its level and moves by no more than 10 %
#                 of VDD beyond its move when the data change lies far away
# A recovery is searched as a setup and a removal as a hold, with the
# released pin as the data. From the value that meets its criterion the
# search moves on to larger values until the output also holds its level at
# the end of the held phase after the clock change, the longest that the
# library allows. A flip-flop is held through the phase after that as well,
# and so is a latch after its opening edge, so that Q is judged up to the
# next edge at which the cell takes new data.
#
# A pulse width has a pulse of one input instead of the data and clock
# changes, measured between the middle crossings of its edges. Longer pulses
# pass, and the output must have made its edge (output) by the end of the
# run and still lie there a held phase after the pulse. The table keeps the
# largest over the start states.

namespace eval arcs {
    variable cells [dict create]
}

#------------------------------------------------------------------------------
# tspc_hs__nlatch_1
#------------------------------------------------------------------------------

dict set arcs::cells tspc_hs__nlatch_1 {
    inputs  {D CLK}
    outputs {Q}
    clock   CLK
    storage {latch enable CLK data_in D}
    delays {
        {related CLK pin Q type rising_edge
         rise {{start {CLK 1 D 0} path {{CLK 0} {D 1}} event {CLK 1}}}
         fall {{start {CLK 1 D 1} path {{CLK 0} {D 0}} event {CLK 1}}}}
        {related D pin Q type combinational sense positive_unate
         rise {{start {CLK 1 D 0} path {} event {D 1}}}
         fall {{start {CLK 1 D 1} path {} event {D 0}}}}
    }
    constraints {
        {pin D related CLK type setup_falling
         rise {{start {CLK 1 D 0} path {{CLK 0} {CLK 1}} data {D 1} clock {CLK 0} output rise criterion {arrives data}}}
         fall {{start {CLK 1 D 1} path {{CLK 0} {CLK 1}} data {D 0} clock {CLK 0} output fall criterion {arrives data}}}}
        {pin D related CLK type hold_falling
         rise {{start {CLK 1 D 0} path {{CLK 0} {CLK 1}} data {D 1} clock {CLK 0} criterion keeps}}
         fall {{start {CLK 1 D 1} path {{CLK 0} {CLK 1}} data {D 0} clock {CLK 0} criterion keeps}}}
    }
    quiet {
        D   {rise {{start {CLK 1 D 0} path {{CLK 0}} event {D 1}}}
             fall {{start {CLK 1 D 1} path {{CLK 0}} event {D 0}}}}
        CLK {rise {{start {CLK 1 D 0} path {{CLK 0}} event {CLK 1}}
                   {start {CLK 1 D 1} path {{CLK 0}} event {CLK 1}}}
             fall {{start {CLK 1 D 0} path {} event {CLK 0}}
                   {start {CLK 1 D 1} path {} event {CLK 0}}}}
    }
    leakage {
        {when "!D&!CLK" start {CLK 1 D 0} path {{CLK 0}}
         others {{start {CLK 1 D 1} path {{CLK 0} {D 0}}}}}
        {when "!D&CLK"  start {CLK 1 D 0} path {}}
        {when "D&!CLK"  start {CLK 1 D 1} path {{CLK 0}}
         others {{start {CLK 1 D 0} path {{CLK 0} {D 1}}}}}
        {when "D&CLK"   start {CLK 1 D 1} path {}}
    }
}

#------------------------------------------------------------------------------
# tspc_hs__platch_1
#------------------------------------------------------------------------------

dict set arcs::cells tspc_hs__platch_1 {
    inputs  {D CLK}
    outputs {Q}
    clock   CLK
    storage {latch enable !CLK data_in D}
    delays {
        {related CLK pin Q type falling_edge
         rise {{start {CLK 0 D 0} path {{CLK 1} {D 1}} event {CLK 0}}}
         fall {{start {CLK 0 D 1} path {{CLK 1} {D 0}} event {CLK 0}}}}
        {related D pin Q type combinational sense positive_unate
         rise {{start {CLK 0 D 0} path {} event {D 1}}}
         fall {{start {CLK 0 D 1} path {} event {D 0}}}}
    }
    constraints {
        {pin D related CLK type setup_rising
         rise {{start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} output rise criterion {arrives data}}}
         fall {{start {CLK 0 D 1} path {{CLK 1} {CLK 0}} data {D 0} clock {CLK 1} output fall criterion {arrives data}}}}
        {pin D related CLK type hold_rising
         rise {{start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} criterion keeps}}
         fall {{start {CLK 0 D 1} path {{CLK 1} {CLK 0}} data {D 0} clock {CLK 1} criterion keeps}}}
    }
    quiet {
        D   {rise {{start {CLK 0 D 0} path {{CLK 1}} event {D 1}}}
             fall {{start {CLK 0 D 1} path {{CLK 1}} event {D 0}}}}
        CLK {rise {{start {CLK 0 D 0} path {} event {CLK 1}}
                   {start {CLK 0 D 1} path {} event {CLK 1}}}
             fall {{start {CLK 0 D 0} path {{CLK 1}} event {CLK 0}}
                   {start {CLK 0 D 1} path {{CLK 1}} event {CLK 0}}}}
    }
    leakage {
        {when "!D&!CLK" start {CLK 0 D 0} path {}}
        {when "!D&CLK"  start {CLK 0 D 0} path {{CLK 1}}
         others {{start {CLK 0 D 1} path {{CLK 1} {D 0}}}}}
        {when "D&!CLK"  start {CLK 0 D 1} path {}}
        {when "D&CLK"   start {CLK 0 D 1} path {{CLK 1}}
         others {{start {CLK 0 D 0} path {{CLK 1} {D 1}}}}}
    }
}

#------------------------------------------------------------------------------
# tspc_hs__dff_1
#------------------------------------------------------------------------------

dict set arcs::cells tspc_hs__dff_1 {
    inputs  {D CLK}
    outputs {Q}
    clock   CLK
    storage {ff clocked_on CLK next_state D}
    delays {
        {related CLK pin Q type rising_edge
         rise {{start {CLK 0 D 0} path {{CLK 1} {CLK 0} {D 1}} event {CLK 1}}}
         fall {{start {CLK 0 D 1} path {{CLK 1} {CLK 0} {D 0}} event {CLK 1}}}}
    }
    constraints {
        {pin D related CLK type setup_rising
         rise {{start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} output rise criterion {arrives clock}}}
         fall {{start {CLK 0 D 1} path {{CLK 1} {CLK 0}} data {D 0} clock {CLK 1} output fall criterion {arrives clock}}}}
        {pin D related CLK type hold_rising
         rise {{start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} criterion keeps}
               {start {CLK 0 D 1} path {{CLK 1} {CLK 0} {D 0}} data {D 1} clock {CLK 1} output fall criterion {arrives clock}}}
         fall {{start {CLK 0 D 1} path {{CLK 1} {CLK 0}} data {D 0} clock {CLK 1} criterion keeps}
               {start {CLK 0 D 0} path {{CLK 1} {CLK 0} {D 1}} data {D 0} clock {CLK 1} output rise criterion {arrives clock}}}}
    }
    quiet {
        D   {rise {{start {CLK 0 D 0} path {{CLK 1} {CLK 0}} event {D 1}}
                   {start {CLK 0 D 0} path {{CLK 1}} event {D 1}}}
             fall {{start {CLK 0 D 1} path {{CLK 1} {CLK 0}} event {D 0}}
                   {start {CLK 0 D 1} path {{CLK 1}} event {D 0}}}}
        CLK {rise {{start {CLK 0 D 0} path {{CLK 1} {CLK 0}} event {CLK 1}}
                   {start {CLK 0 D 1} path {{CLK 1} {CLK 0}} event {CLK 1}}}
             fall {{start {CLK 0 D 0} path {{CLK 1}} event {CLK 0}}
                   {start {CLK 0 D 1} path {{CLK 1}} event {CLK 0}}}}
    }
    leakage {
        {when "!D&!CLK" start {CLK 0 D 0} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 D 1} path {{CLK 1} {CLK 0} {D 0}}}}}
        {when "!D&CLK"  start {CLK 0 D 0} path {{CLK 1} {CLK 0} {CLK 1}}
         others {{start {CLK 0 D 1} path {{CLK 1} {CLK 0} {CLK 1} {D 0}}}}}
        {when "D&!CLK"  start {CLK 0 D 1} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 D 0} path {{CLK 1} {CLK 0} {D 1}}}}}
        {when "D&CLK"   start {CLK 0 D 1} path {{CLK 1} {CLK 0} {CLK 1}}
         others {{start {CLK 0 D 0} path {{CLK 1} {CLK 0} {CLK 1} {D 1}}}}}
    }
}

#------------------------------------------------------------------------------
# tspc_hs__dff_2, tspc_hs__dff_4
#------------------------------------------------------------------------------

dict set arcs::cells tspc_hs__dff_2 [dict merge [dict get $arcs::cells tspc_hs__dff_1] {scale 2}]
dict set arcs::cells tspc_hs__dff_4 [dict merge [dict get $arcs::cells tspc_hs__dff_1] {scale 4}]

#------------------------------------------------------------------------------
# tspc_hs__dffr_1
#------------------------------------------------------------------------------

# The clear arc starts from Q high in both clock phases and with either D.
# Recovery and removal release RESET_B about the rising CLK with D high:
# recovery passes when Q still rises at that edge, removal when Q stays low.
# The pulse width is the least low pulse of RESET_B that takes Q low and
# leaves it there, in either clock phase.
dict set arcs::cells tspc_hs__dffr_1 {
    inputs  {D CLK RESET_B}
    outputs {Q}
    clock   CLK
    storage {ff clocked_on CLK next_state D clear !RESET_B}
    held    {RESET_B 1}
    delays {
        {related CLK pin Q type rising_edge
         rise {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0} {D 1}} event {CLK 1}}}
         fall {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {D 0}} event {CLK 1}}}}
        {related RESET_B pin Q type clear sense positive_unate
         fall {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0}} event {RESET_B 0}}
               {start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {CLK 1}} event {RESET_B 0}}
               {start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {D 0}} event {RESET_B 0}}
               {start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {CLK 1} {D 0}} event {RESET_B 0}}}}
    }
    constraints {
        {pin D related CLK type setup_rising
         rise {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} output rise criterion {arrives clock}}}
         fall {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0}} data {D 0} clock {CLK 1} output fall criterion {arrives clock}}}}
        {pin D related CLK type hold_rising
         rise {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} criterion keeps}
               {start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {D 0}} data {D 1} clock {CLK 1} output fall criterion {arrives clock}}}
         fall {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0}} data {D 0} clock {CLK 1} criterion keeps}
               {start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0} {D 1}} data {D 0} clock {CLK 1} output rise criterion {arrives clock}}}}
        {pin RESET_B related CLK type recovery_rising
         rise {{start {CLK 0 D 1 RESET_B 0} path {{CLK 1} {CLK 0}} data {RESET_B 1} clock {CLK 1} output rise criterion {arrives clock}}}}
        {pin RESET_B related CLK type removal_rising
         rise {{start {CLK 0 D 1 RESET_B 0} path {{CLK 1} {CLK 0}} data {RESET_B 1} clock {CLK 1} criterion keeps}}}
        {pin RESET_B related RESET_B type min_pulse_width
         fall {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0}} pulse {RESET_B 0} output fall}
               {start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {CLK 1}} pulse {RESET_B 0} output fall}}}
    }
    quiet {
        D       {rise {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0}} event {D 1}}
                       {start {CLK 0 D 0 RESET_B 1} path {{CLK 1}} event {D 1}}}
                 fall {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0}} event {D 0}}
                       {start {CLK 0 D 1 RESET_B 1} path {{CLK 1}} event {D 0}}}}
        CLK     {rise {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0}} event {CLK 1}}
                       {start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0}} event {CLK 1}}}
                 fall {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1}} event {CLK 0}}
                       {start {CLK 0 D 1 RESET_B 1} path {{CLK 1}} event {CLK 0}}}}
        RESET_B {rise {{start {CLK 0 D 0 RESET_B 0} path {{CLK 1} {CLK 0}} event {RESET_B 1}}
                       {start {CLK 0 D 0 RESET_B 0} path {{CLK 1}} event {RESET_B 1}}}
                 fall {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0}} event {RESET_B 0}}
                       {start {CLK 0 D 0 RESET_B 1} path {{CLK 1}} event {RESET_B 0}}}}
    }
    leakage {
        {when "!D&!CLK&!RESET_B" start {CLK 0 D 0 RESET_B 0} path {{CLK 1} {CLK 0}}}
        {when "!D&!CLK&RESET_B"  start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {D 0}}}}}
        {when "!D&CLK&!RESET_B"  start {CLK 0 D 0 RESET_B 0} path {{CLK 1} {CLK 0} {CLK 1}}}
        {when "!D&CLK&RESET_B"   start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0} {CLK 1}}
         others {{start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {CLK 1} {D 0}}}}}
        {when "D&!CLK&!RESET_B"  start {CLK 0 D 1 RESET_B 0} path {{CLK 1} {CLK 0}}}
        {when "D&!CLK&RESET_B"   start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0} {D 1}}}}}
        {when "D&CLK&!RESET_B"   start {CLK 0 D 1 RESET_B 0} path {{CLK 1} {CLK 0} {CLK 1}}}
        {when "D&CLK&RESET_B"    start {CLK 0 D 1 RESET_B 1} path {{CLK 1} {CLK 0} {CLK 1}}
         others {{start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0} {CLK 1} {D 1}}}}}
    }
}

#------------------------------------------------------------------------------
# tspc_hs__nand2_nlatch_1
#------------------------------------------------------------------------------

# A and B may only rise while CLK is high, so every sequence changes them
# while CLK is low or lets them rise. The falling A or B is constrained
# against both CLK edges: before the rise by the setup, and not before the
# fall by the hold of the previous cycle. The hold of a rising A or B at the
# closing edge also starts from a cycle that stored A&B = 1, with the pin
# falling while CLK is low: y then falls at the rising CLK and pulls x down,
# so the NAND stack takes a rising pin earlier than after a cycle that
# stored 0.
dict set arcs::cells tspc_hs__nand2_nlatch_1 {
    inputs  {A B CLK}
    outputs {Q}
    clock   CLK
    storage {latch enable CLK data_in A&B}
    evaluation {A B}
    delays {
        {related CLK pin Q type rising_edge
         rise {{start {CLK 0 A 0 B 1} path {{CLK 1} {CLK 0} {A 1}} event {CLK 1}}
               {start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0} {B 1}} event {CLK 1}}}
         fall {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {A 0}} event {CLK 1}}
               {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {B 0}} event {CLK 1}}
               {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {A 0} {B 0}} event {CLK 1}}}}
        {related A pin Q type combinational sense positive_unate
         rise {{start {CLK 0 A 0 B 1} path {{CLK 1}} event {A 1}}}}
        {related B pin Q type combinational sense positive_unate
         rise {{start {CLK 0 A 1 B 0} path {{CLK 1}} event {B 1}}}}
    }
    constraints {
        {pin A related CLK type setup_rising
         fall {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {A 0} clock {CLK 1} output fall criterion {arrives clock}}}}
        {pin A related CLK type hold_rising
         fall {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {A 0} clock {CLK 1} criterion keeps}
               {start {CLK 0 A 0 B 1} path {{CLK 1} {CLK 0} {A 1}} data {A 0} clock {CLK 1} output rise criterion {arrives clock}}}}
        {pin A related CLK type setup_falling
         rise {{start {CLK 0 A 0 B 1} path {{CLK 1} {CLK 0} {CLK 1}} data {A 1} clock {CLK 0} output rise criterion {arrives data}}}}
        {pin A related CLK type hold_falling
         rise {{start {CLK 0 A 0 B 1} path {{CLK 1} {CLK 0} {CLK 1}} data {A 1} clock {CLK 0} criterion keeps}
               {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {A 0} {CLK 1}} data {A 1} clock {CLK 0} criterion keeps}}}
        {pin B related CLK type setup_rising
         fall {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {B 0} clock {CLK 1} output fall criterion {arrives clock}}}}
        {pin B related CLK type hold_rising
         fall {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {B 0} clock {CLK 1} criterion keeps}
               {start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0} {B 1}} data {B 0} clock {CLK 1} output rise criterion {arrives clock}}}}
        {pin B related CLK type setup_falling
         rise {{start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0} {CLK 1}} data {B 1} clock {CLK 0} output rise criterion {arrives data}}}}
        {pin B related CLK type hold_falling
         rise {{start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0} {CLK 1}} data {B 1} clock {CLK 0} criterion keeps}
               {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {B 0} {CLK 1}} data {B 1} clock {CLK 0} criterion keeps}}}
    }
    quiet {
        A   {rise {{start {CLK 0 A 0 B 0} path {{CLK 1} {CLK 0}} event {A 1}}
                   {start {CLK 0 A 0 B 0} path {{CLK 1}} event {A 1}}}
             fall {{start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0}} event {A 0}}}}
        B   {rise {{start {CLK 0 A 0 B 0} path {{CLK 1} {CLK 0}} event {B 1}}
                   {start {CLK 0 A 0 B 0} path {{CLK 1}} event {B 1}}}
             fall {{start {CLK 0 A 0 B 1} path {{CLK 1} {CLK 0}} event {B 0}}}}
        CLK {rise {{start {CLK 0 A 0 B 0} path {{CLK 1} {CLK 0}} event {CLK 1}}
                   {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} event {CLK 1}}}
             fall {{start {CLK 0 A 0 B 0} path {{CLK 1}} event {CLK 0}}
                   {start {CLK 0 A 1 B 1} path {{CLK 1}} event {CLK 0}}}}
    }
    leakage {
        {when "!A&!B&!CLK" start {CLK 0 A 0 B 0} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {A 0 B 0}}}}}
        {when "!A&B&!CLK"  start {CLK 0 A 0 B 1} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {A 0}}}}}
        {when "A&!B&!CLK"  start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0} {B 0}}}}}
        {when "A&B&!CLK"   start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}}
         others {{start {CLK 0 A 0 B 0} path {{CLK 1} {CLK 0} {A 1 B 1}}}}}
        {when "!A&!B&CLK"  start {CLK 0 A 0 B 0} path {{CLK 1}}}
        {when "!A&B&CLK"   start {CLK 0 A 0 B 1} path {{CLK 1}}}
        {when "A&!B&CLK"   start {CLK 0 A 1 B 0} path {{CLK 1}}}
        {when "A&B&CLK"    start {CLK 0 A 1 B 1} path {{CLK 1}}}
    }
}

#------------------------------------------------------------------------------
# Kit cells of the second simulation
#------------------------------------------------------------------------------

dict set arcs::cells sky130_fd_sc_hs__dfxtp_1 [dict get $arcs::cells tspc_hs__dff_1]

dict set arcs::cells sky130_fd_sc_hs__dfrtp_1 [dict get $arcs::cells tspc_hs__dffr_1]

dict set arcs::cells sky130_fd_sc_hs__dlxtp_1 [string map {CLK GATE} [dict get $arcs::cells tspc_hs__nlatch_1]]

#------------------------------------------------------------------------------
# Combinational cells
#------------------------------------------------------------------------------

# Value of a Liberty function (pins, !, &, |, parentheses, 0 and 1) at the
# input levels of a dict
proc arcs::value {function levels} {
    set text $function
    dict for {pin level} $levels {
        regsub -all "\\m$pin\\M" $text $level text
    }
    if {![regexp {^[01!&|() ]*$} $text]} {
        error "arcs: the function $function names a pin that is not an input"
    }
    return [expr [string map {& && | ||} $text]]
}

# Every dict of levels of the pins, the first pin counting slowest
proc arcs::states {pins} {
    set states [list [dict create]]
    foreach pin $pins {
        set grown {}
        foreach state $states {
            lappend grown [dict merge $state [dict create $pin 0]] [dict merge $state [dict create $pin 1]]
        }
        set states $grown
    }
    return $states
}

# Liberty condition of a dict of levels
proc arcs::condition {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Sequences of a combinational cell from its output functions. Each input
# gets one arc for each output, whose side states are the levels of the
# other inputs that let it through; where those states differ in sense, as
# in an XOR, each state is an arc of its own with a when condition. The
# input energy comes from the edges that leave every output still, and the
# capacitance from an edge that moves one. scale multiplies the load axis
# for stronger cells.
proc arcs::combinational {name inputs functions {scale 1}} {
    set delays {}
    set quiet  [dict create]
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set through {}
        set still   {}
        foreach side [states $others] {
            set low  [dict merge [dict create $pin 0] $side]
            set high [dict merge [dict create $pin 1] $side]
            set moves 0
            dict for {output function} $functions {
                set from [value $function $low]
                set to   [value $function $high]
                if {$from != $to} {
                    set moves 1
                    dict lappend through $output [list $side [expr {$to ? "positive_unate" : "negative_unate"}]]
                }
            }
            if {!$moves} {lappend still $side}
        }

        # Delay arcs
        dict for {output found} $through {
            set senses [lsort -unique [lmap entry $found {lindex $entry 1}]]
            if {[llength $senses] == 1} {
                set groups [list [list [lmap entry $found {lindex $entry 0}] [lindex $senses 0] {}]]
            } else {
                set groups [lmap entry $found {
                    list [list [lindex $entry 0]] [lindex $entry 1] [condition [lindex $entry 0]]
                }]
            }
            foreach group $groups {
                lassign $group sides sense when
                set rise {}
                set fall {}
                foreach side $sides {
                    set up [expr {$sense eq "positive_unate"}]
                    lappend rise [dict create start [dict merge [dict create $pin [expr {!$up}]] $side] path {} event [dict create $pin $up]]
                    lappend fall [dict create start [dict merge [dict create $pin $up] $side] path {} event [dict create $pin [expr {!$up}]]]
                }
                set arc [dict create related $pin pin $output type combinational sense $sense rise $rise fall $fall]
                if {$when ne ""} {dict set arc when $when}
                lappend delays $arc
            }
        }

        # Input edges that leave the outputs, and one that moves them
        set rise {}
        set fall {}
        foreach side $still {
            lappend rise [dict create start [dict merge [dict create $pin 0] $side] path {} event [dict create $pin 1]]
            lappend fall [dict create start [dict merge [dict create $pin 1] $side] path {} event [dict create $pin 0]]
        }
        dict set quiet $pin [dict create rise $rise fall $fall]
        if {[dict size $through]} {
            set side [lindex [dict get $through [lindex [dict keys $through] 0]] 0 0]
            dict set quiet $pin switching [dict create \
                rise [list [dict create start [dict merge [dict create $pin 0] $side] path {} event [dict create $pin 1]]] \
                fall [list [dict create start [dict merge [dict create $pin 1] $side] path {} event [dict create $pin 0]]]]
        }
    }

    # Leakage of every input state
    set leakage {}
    foreach state [states $inputs] {
        lappend leakage [dict create when [condition $state] start $state path {}]
    }

    dict set arcs::cells $name [dict create inputs $inputs outputs [dict keys $functions] \
        functions $functions scale $scale delays $delays constraints {} quiet $quiet leakage $leakage]
}

#------------------------------------------------------------------------------
# hs subset used in the blocks
#------------------------------------------------------------------------------

arcs::combinational sky130_fd_sc_hs__inv_1    {A}        {Y "!A"}               2
arcs::combinational sky130_fd_sc_hs__inv_2    {A}        {Y "!A"}               4
arcs::combinational sky130_fd_sc_hs__nand2_1  {A B}      {Y "!(A&B)"}           2
arcs::combinational sky130_fd_sc_hs__nor2_1   {A B}      {Y "!(A|B)"}           1
arcs::combinational sky130_fd_sc_hs__xor2_1   {A B}      {X "(A&!B)|(!A&B)"}    1
arcs::combinational sky130_fd_sc_hs__a21oi_1  {A1 A2 B1} {Y "!((A1&A2)|B1)"}    1
arcs::combinational sky130_fd_sc_hs__buf_2    {A}        {X "A"}                4
arcs::combinational sky130_fd_sc_hs__buf_4    {A}        {X "A"}                8
arcs::combinational sky130_fd_sc_hs__clkbuf_4 {A}        {X "A"}                8
arcs::combinational sky130_fd_sc_hs__clkbuf_8 {A}        {X "A"}                14
arcs::combinational sky130_fd_sc_hs__conb_1   {}         {HI "1" LO "0"}        1
