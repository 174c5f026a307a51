v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -270 200 -250 {lab=SENSE}
N 200 -250 200 -230 {lab=SENSE}
C {wp_wilson_n.sym} 420 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l1 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l2 sig_type=std_logic lab=IOUT}
C {devices/gnd.sym} 420 -140 0 0 {name=l3 lab=0}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l5 lab=0}
C {devices/isource.sym} 200 -300 0 0 {name=Iin value=\{iin\}}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} 200 -200 0 0 {name=Vin value=0}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l10 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l7 sig_type=std_logic lab=IIN}
C {devices/vsource.sym} 620 -200 0 0 {name=Vout value=\{vdd/2\}}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l8 sig_type=std_logic lab=IOUT}
C {devices/gnd.sym} 620 -170 0 0 {name=l9 lab=0}
C {devices/code_shown.sym} 760 -620 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/code_shown.sym} 760 -540 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param hand_ratio=2
.param iin=25n
.csparam hand_ratio=\{hand_ratio\}
.control
set num_threads=1
op
let iin_na = i(vin) * 1e9
let iout_na = -i(vout) * 1e9
let ratio_error_pct = 100 * (iout_na / iin_na / hand_ratio - 1)
print iin_na
print iout_na
print ratio_error_pct
.endc"}
