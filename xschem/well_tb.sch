v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wp_pair_p.sym} 420 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 390 -280 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 450 -280 0 1 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 390 -120 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/gnd.sym} 450 -120 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 200 -200 0 0 {name=Vs value=\{vdd-1.0\}}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l10 sig_type=std_logic lab=S}
C {devices/vsource.sym} 620 -200 0 0 {name=Vd value=0.2}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l11 sig_type=std_logic lab=D}
C {devices/gnd.sym} 620 -170 0 0 {name=l12 lab=0}
C {devices/code_shown.sym} 760 -620 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/code_shown.sym} 760 -540 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
* The default gmin of 1 pS across every junction would pass several picoamperes on its own,
* more than the leakage we measure, so it is lowered.
.option gmin=1e-15 abstol=1e-17
.control
set num_threads=1
op
let vdd_na = -i(vdd) * 1e9
let drain_na = i(vd) * 1e9
print vdd_na
print drain_na
.endc"}
