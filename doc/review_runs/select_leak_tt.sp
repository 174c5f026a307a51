* Leakage onto the hold node V5 from off select switches, tt 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Tolerances are tightened because the defaults (gmin 1e-12 S across every
* junction, abstol 1 pA) are larger than the femtoampere currents we measure.
.option gmin=1e-15 abstol=1e-17 vntol=1e-10 reltol=1e-6

* off select switches, drain on V5 at 0.4 V, source on the pixel node
vpixel pixel 0 0
vd_short hold_short 0 0.4
vs_short pixel source_short 0
xshort hold_short 0 source_short 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vd_long hold_long 0 0.4
vs_long pixel source_long 0
xlong hold_long 0 source_long 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1

* drawn drain diffusion on V5, source tied to it so that only the junction leaks
vd_junction hold_junction 0 0.4
xjunction hold_junction 0 hold_junction 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 pd=1.42 as=0 ps=0

* 30 um square photodiode, reverse biased (dark) and under light
vdark dark 0 0.4
xdark 0 dark sky130_fd_pr__diode_pw2nd_05v5 area=900 perim=120
iphoto lit 0 1n
xlit 0 lit sky130_fd_pr__diode_pw2nd_05v5 area=900 perim=120

.control
set num_threads=1

* drain current against the pixel node level
dc vpixel -0.2 0.1 0.05
let drain_short = -i(vd_short)
let drain_long = -i(vd_long)
let droop_short_mv = drain_short * 5.1e-3 / 0.3e-12 * 1e3
let droop_long_mv = drain_long * 5.1e-3 / 0.3e-12 * 1e3
print drain_short droop_short_mv
print drain_long droop_long_mv

* junction and dark current
op
let junction = -i(vd_junction)
let droop_junction_mv = junction * 5.1e-3 / 0.3e-12 * 1e3
let dark_current = -i(vdark)
print junction droop_junction_mv dark_current

* pixel node level under light
foreach photo 1e-11 1e-9 1e-8 1e-7
  alter iphoto dc = $photo
  op
  echo photocurrent $photo
  print v(lit)
end
.endc

.end
