v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wp_switch_n.sym} 420 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l1 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l2 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l3 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l4 sig_type=std_logic lab=CKB}
C {devices/gnd.sym} 420 -140 0 0 {name=l5 lab=0}
C {wp_switch_bare.sym} 420 -450 0 0 {name=x2}
C {devices/lab_pin.sym} 340 -450 0 0 {name=l6 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 500 -450 0 1 {name=l7 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l8 sig_type=std_logic lab=CK}
C {devices/gnd.sym} 420 -390 0 0 {name=l9 lab=0}
C {devices/vsource.sym} 200 -200 0 0 {name=Va1 value=0.5}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l10 sig_type=std_logic lab=A1}
C {devices/gnd.sym} 200 -170 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 200 -450 0 0 {name=Va2 value=0.5}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l12 sig_type=std_logic lab=A2}
C {devices/gnd.sym} 200 -420 0 0 {name=l13 lab=0}
C {devices/capa.sym} 620 -200 0 0 {name=C1 m=1 value=50f}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l14 sig_type=std_logic lab=H1}
C {devices/gnd.sym} 620 -170 0 0 {name=l15 lab=0}
C {devices/capa.sym} 620 -450 0 0 {name=C2 m=1 value=50f}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l16 sig_type=std_logic lab=H2}
C {devices/gnd.sym} 620 -420 0 0 {name=l17 lab=0}
C {devices/vsource.sym} 80 -700 0 0 {name=Vck value="pwl(0 \{vdd\} 100n \{vdd\} 101n 0)"}
C {devices/lab_pin.sym} 80 -730 0 0 {name=l18 sig_type=std_logic lab=CK}
C {devices/gnd.sym} 80 -670 0 0 {name=l19 lab=0}
C {devices/vsource.sym} 280 -700 0 0 {name=Vckb value="pwl(0 0 100n 0 101n \{vdd\})"}
C {devices/lab_pin.sym} 280 -730 0 0 {name=l20 sig_type=std_logic lab=CKB}
C {devices/gnd.sym} 280 -670 0 0 {name=l21 lab=0}
C {devices/code_shown.sym} 760 -620 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/code_shown.sym} 760 -540 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.control
set num_threads=1
tran 10p 300n 0 20p
meas tran held_dummy find v(h1) at=290n
meas tran held_bare find v(h2) at=290n
let step_dummy_mv = (held_dummy - 0.5) * 1000
let step_bare_mv = (held_bare - 0.5) * 1000
let injection_ratio = abs(step_dummy_mv) / abs(step_bare_mv)
print step_dummy_mv
print step_bare_mv
print injection_ratio
.endc"}
