* Trip of the restoring stage input device against a few nA, ff -20 C, 1.62 V

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -20
.option abstol=1e-15

* diode-connected p-channel inputs, source and well on VDD
vdd vdd 0 1.62
xnarrow_short gate_ns gate_ns vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xnarrow_long gate_nl gate_nl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
xwide_short gate_ws gate_ws vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xwide_long gate_wl gate_wl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
isink_ns gate_ns 0 3n
isink_nl gate_nl 0 3n
isink_ws gate_ws 0 3n
isink_wl gate_wl 0 3n

.control
set num_threads=1
foreach sink 1e-9 3e-9 1e-8
  alter isink_ns dc = $sink
  alter isink_nl dc = $sink
  alter isink_ws dc = $sink
  alter isink_wl dc = $sink
  op
  let vsg_narrow_short = 1.62 - v(gate_ns)
  let vsg_narrow_long = 1.62 - v(gate_nl)
  let vsg_wide_short = 1.62 - v(gate_ws)
  let vsg_wide_long = 1.62 - v(gate_wl)
  echo sink $sink
  print vsg_narrow_short vsg_narrow_long vsg_wide_short vsg_wide_long
end
.endc

.end
