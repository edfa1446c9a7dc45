# tspc_hs

tspc_hs is a library of true-single-phase-clocked (TSPC) latches, flip-flops and merged dynamic
cells for SKY130. The cells are drawn on the row template of sky130_fd_sc_hs (3.33 um rows,
0.48 um site), so they abut the kit's cells and are placed by OpenROAD in the same rows. They
are meant for block designers who need flip-flops that are smaller and faster than the kit's and
that route in dense rows. The datasheet is doc/datasheet.rst and the design review table is
doc/design_review.rst.

## Cells

The library is planned to hold the cells below. The first four are the central cells.

| Cell                      | Function                                       | State                     |
|---------------------------|------------------------------------------------|---------------------------|
| tspc_hs__nlatch_1         | n-latch, transparent while CLK is high         | drawn, 9 sites            |
| tspc_hs__platch_1         | p-latch, transparent while CLK is low          | drawn, 9 sites            |
| tspc_hs__dff_1            | rising-edge flip-flop, p-latch then n-latch    | drawn, 12 sites           |
| tspc_hs__nand2_nlatch_1   | dynamic NAND2 merged with an n-latch           | drawn, 10 sites           |
| tspc_hs__dff_2, dff_4     | tspc_hs__dff_1 with stronger output stages     | not built yet             |
| tspc_hs__dffr_1           | flip-flop with asynchronous reset (RESET_B)    | not built yet             |
| tspc_hs__precharge_inv_1  | precharged inverter for bus recovery           | not built yet             |
| tspc_hs__latch3t_1        | three-transistor latch after a precharged gate | not built yet             |

The widths are those that `signoff run signoff/central.toml` measured on the layouts of this
release. Everything that is not built yet has its row in signoff/pending.

## Commands

On a fresh machine, from the project's root:

    make          # draws the layouts and writes GDS, LEF, CDL and extraction under build/
    make test     # the tcltest suite, then signoff run on each configuration

`.ci/run` installs the packages that these commands use, runs `make test` and prints
signoff/pending.

## Tools

The flow uses the tools below, all as installed on the build machine.

| Tool            | Version          | Used for                                                  |
|-----------------|------------------|-----------------------------------------------------------|
| Magic           | 8.3.629          | layout views, extraction, LEF, GDS and CDL (batch Tcl)    |
| netgen          | 1.5.321          | LVS, called by signoff                                    |
| ngspice         | 45               | simulation, by signoff and by the project's benches       |
| KLayout         | 0.30.8           | the kit's DRC deck, called by signoff                     |
| Yosys, OpenROAD, OpenSTA | as installed | block flow and timing (later issues)                |
| tclsh, tcllib   | 8.6, 2.0         | the project's scripts and tests                           |
| Icarus Verilog  | 13.0             | compile and simulation of the Verilog models in the tests |
| signoff         | 1.6c             | the sign-off                                              |

The sky130A PDK is read from `$PDK_ROOT` and the sky130hs platform from `$FLOW_HOME`. Every tool
that the requirements name is the one on this machine, so no substitute is used.

## Sign-off

The project's sign-off is the command `signoff`, configured by signoff/central.toml. CI runs
`signoff run` on each configuration. Only a last line of SIGNOFF PASS is signed off. A last line
of SIGNOFF OPEN means that everything that failed stands in signoff/pending, so the library is
not signed off and cannot be released.
