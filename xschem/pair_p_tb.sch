v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wp_pair_p.sym} 420 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 390 -280 0 0 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 450 -280 0 1 {name=l2 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l3 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l4 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 390 -120 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/gnd.sym} 450 -120 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 200 -200 0 0 {name=Vga value=\{vcm\}}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l9 sig_type=std_logic lab=GA}
C {devices/gnd.sym} 200 -170 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 620 -200 0 0 {name=Vgb value=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l11 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l12 sig_type=std_logic lab=GA}
C {devices/vsource.sym} 300 -400 0 0 {name=Vda value=\{vdrain\}}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l13 sig_type=std_logic lab=DA}
C {devices/gnd.sym} 300 -370 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 540 -400 0 0 {name=Vdb value=\{vdrain\}}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l15 sig_type=std_logic lab=DB}
C {devices/gnd.sym} 540 -370 0 0 {name=l16 lab=0}
C {devices/isource.sym} 390 -40 0 0 {name=Itail value=\{itail\}}
C {devices/lab_pin.sym} 390 -70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 390 -10 0 0 {name=l18 sig_type=std_logic lab=S}
C {devices/code_shown.sym} 760 -620 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/code_shown.sym} 760 -540 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param vcm=\{vdd/2 - 0.2\}
.param vdrain=0.3
.param itail=50n
.control
set num_threads=1
op
let ida_na = i(vda) * 1e9
let idb_na = i(vdb) * 1e9
let vsg_v = v(s) - v(ga)
print ida_na
print idb_na
print vsg_v

* offset: GB is swept around GA until both drain currents are equal
dc vgb -0.05 0.05 0.0001
let unbalance = i(vdb) - i(vda)
meas dc balance_v find v-sweep when unbalance=0
let offset_mv = -1000 * balance_v
print offset_mv
.endc"}
