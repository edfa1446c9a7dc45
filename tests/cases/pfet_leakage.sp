* pfet_leakage.sp: on and off current of a 1 um pfet_01v8 against its length
*
* Gate at 0 V and at VDD with the drain at 0 V, source and body at VDD, tt
* and 25 C. The lengths are those of the pull-ups next to nodes that float
* low. Run with: make case-leak

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param length=0.15
.param gate=0
.temp 25

vdrain drain 0 0
vgate gate 0 {gate}
vsource source 0 1.8
xp drain gate source source sky130_fd_pr__pfet_01v8 w=1 l={length}

.control
set num_threads=1
foreach l 0.15 0.16 0.18
  alterparam length=$l
  alterparam gate=0
  reset
  op
  let on = -i(vsource)
  set on_current = "$&on"
  alterparam gate=1.8
  reset
  op
  let off = -i(vsource)
  echo "length $l on $on_current off $&off"
end
.endc
.end
