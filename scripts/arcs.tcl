#------------------------------------------------------------------------------
# arcs.tcl
# Input sequences that characterise each cell
#------------------------------------------------------------------------------

# Each sequence starts from the input levels of start, applies each change of
# path one step apart with quick edges, and ends in the measured change. The
# sequences of one table are its side states; the table keeps the slowest.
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
         rise {{start {CLK 1 D 0} path {} data {D 1} clock {CLK 0} output rise criterion {arrives data}}}
         fall {{start {CLK 1 D 1} path {} data {D 0} clock {CLK 0} output fall criterion {arrives data}}}}
        {pin D related CLK type hold_falling
         rise {{start {CLK 1 D 0} path {} data {D 1} clock {CLK 0} criterion keeps}}
         fall {{start {CLK 1 D 1} path {} data {D 0} clock {CLK 0} criterion keeps}}}
    }
    quiet {
        D   {rise {{start {CLK 0 D 0} path {} event {D 1}}}
             fall {{start {CLK 0 D 1} path {} event {D 0}}}}
        CLK {rise {{start {CLK 1 D 0} path {{CLK 0}} event {CLK 1}}
                   {start {CLK 1 D 1} path {{CLK 0}} event {CLK 1}}}
             fall {{start {CLK 1 D 0} path {} event {CLK 0}}
                   {start {CLK 1 D 1} path {} event {CLK 0}}}}
    }
    leakage {
        {when "!D&!CLK" start {CLK 1 D 0} path {{CLK 0}}}
        {when "!D&CLK"  start {CLK 1 D 0} path {}}
        {when "D&!CLK"  start {CLK 1 D 1} path {{CLK 0}}}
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
         rise {{start {CLK 0 D 0} path {} data {D 1} clock {CLK 1} output rise criterion {arrives data}}}
         fall {{start {CLK 0 D 1} path {} data {D 0} clock {CLK 1} output fall criterion {arrives data}}}}
        {pin D related CLK type hold_rising
         rise {{start {CLK 0 D 0} path {} data {D 1} clock {CLK 1} criterion keeps}}
         fall {{start {CLK 0 D 1} path {} data {D 0} clock {CLK 1} criterion keeps}}}
    }
    quiet {
        D   {rise {{start {CLK 1 D 0} path {} event {D 1}}}
             fall {{start {CLK 1 D 1} path {} event {D 0}}}}
        CLK {rise {{start {CLK 0 D 0} path {} event {CLK 1}}
                   {start {CLK 0 D 1} path {} event {CLK 1}}}
             fall {{start {CLK 0 D 0} path {{CLK 1}} event {CLK 0}}
                   {start {CLK 0 D 1} path {{CLK 1}} event {CLK 0}}}}
    }
    leakage {
        {when "!D&!CLK" start {CLK 0 D 0} path {}}
        {when "!D&CLK"  start {CLK 0 D 0} path {{CLK 1}}}
        {when "D&!CLK"  start {CLK 0 D 1} path {}}
        {when "D&CLK"   start {CLK 0 D 1} path {{CLK 1}}}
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
        {when "!D&!CLK" start {CLK 0 D 0} path {{CLK 1} {CLK 0}}}
        {when "!D&CLK"  start {CLK 0 D 0} path {{CLK 1} {CLK 0} {CLK 1}}}
        {when "D&!CLK"  start {CLK 0 D 1} path {{CLK 1} {CLK 0}}}
        {when "D&CLK"   start {CLK 0 D 1} path {{CLK 1} {CLK 0} {CLK 1}}}
    }
}

#------------------------------------------------------------------------------
# tspc_hs__nand2_nlatch_1
#------------------------------------------------------------------------------

# A and B may only rise while CLK is high, so every sequence changes them
# while CLK is low or lets them rise. The falling A or B is constrained
# against both CLK edges: before the rise by the setup, and not before the
# fall by the hold of the previous cycle.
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
         rise {{start {CLK 0 A 0 B 1} path {{CLK 1}} data {A 1} clock {CLK 0} output rise criterion {arrives data}}}}
        {pin A related CLK type hold_falling
         rise {{start {CLK 0 A 0 B 1} path {{CLK 1}} data {A 1} clock {CLK 0} criterion keeps}}}
        {pin B related CLK type setup_rising
         fall {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {B 0} clock {CLK 1} output fall criterion {arrives clock}}}}
        {pin B related CLK type hold_rising
         fall {{start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {B 0} clock {CLK 1} criterion keeps}
               {start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0} {B 1}} data {B 0} clock {CLK 1} output rise criterion {arrives clock}}}}
        {pin B related CLK type setup_falling
         rise {{start {CLK 0 A 1 B 0} path {{CLK 1}} data {B 1} clock {CLK 0} output rise criterion {arrives data}}}}
        {pin B related CLK type hold_falling
         rise {{start {CLK 0 A 1 B 0} path {{CLK 1}} data {B 1} clock {CLK 0} criterion keeps}}}
    }
    quiet {
        A   {rise {{start {CLK 0 A 0 B 0} path {} event {A 1}}
                   {start {CLK 0 A 0 B 0} path {{CLK 1}} event {A 1}}}
             fall {{start {CLK 0 A 1 B 0} path {} event {A 0}}}}
        B   {rise {{start {CLK 0 A 0 B 0} path {} event {B 1}}
                   {start {CLK 0 A 0 B 0} path {{CLK 1}} event {B 1}}}
             fall {{start {CLK 0 A 0 B 1} path {} event {B 0}}}}
        CLK {rise {{start {CLK 0 A 0 B 0} path {{CLK 1} {CLK 0}} event {CLK 1}}
                   {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} event {CLK 1}}}
             fall {{start {CLK 0 A 0 B 0} path {{CLK 1}} event {CLK 0}}
                   {start {CLK 0 A 1 B 1} path {{CLK 1}} event {CLK 0}}}}
    }
    leakage {
        {when "!A&!B&!CLK" start {CLK 0 A 0 B 0} path {{CLK 1} {CLK 0}}}
        {when "!A&B&!CLK"  start {CLK 0 A 0 B 1} path {{CLK 1} {CLK 0}}}
        {when "A&!B&!CLK"  start {CLK 0 A 1 B 0} path {{CLK 1} {CLK 0}}}
        {when "A&B&!CLK"   start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}}}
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

dict set arcs::cells sky130_fd_sc_hs__dlxtp_1 [string map {CLK GATE} [dict get $arcs::cells tspc_hs__nlatch_1]]
