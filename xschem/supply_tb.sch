v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -680 -410 -650 -410 {lab=VBP}
N -720 -440 -740 -440 {lab=VBP}
N -680 -470 -650 -470 {lab=VDD}
N -680 -440 -660 -440 {lab=VDD}
N -680 -370 -680 -390 {lab=VBP}
N -680 -310 -680 -290 {lab=0}
N -480 -410 -450 -410 {lab=NC1}
N -520 -440 -540 -440 {lab=VBPC}
N -480 -470 -450 -470 {lab=VDD}
N -480 -440 -460 -440 {lab=VDD}
N -480 -290 -450 -290 {lab=NC2}
N -520 -320 -540 -320 {lab=VBPC}
N -480 -350 -450 -350 {lab=NC1}
N -480 -320 -460 -320 {lab=VDD}
N -480 -170 -450 -170 {lab=NC3}
N -520 -200 -540 -200 {lab=VBPC}
N -480 -230 -450 -230 {lab=NC2}
N -480 -200 -460 -200 {lab=VDD}
N -480 -50 -450 -50 {lab=VBPC}
N -520 -80 -540 -80 {lab=VBPC}
N -480 -110 -450 -110 {lab=NC3}
N -480 -80 -460 -80 {lab=VDD}
N -480 50 -480 30 {lab=VBPC}
N -480 110 -480 130 {lab=0}
N -300 -470 -300 -490 {lab=VDD}
N -300 -410 -300 -390 {lab=VBN}
N -280 -350 -250 -350 {lab=VBN}
N -320 -320 -340 -320 {lab=VBN}
N -280 -290 -250 -290 {lab=0}
N -280 -320 -260 -320 {lab=0}
N -900 -630 -900 -650 {lab=VDD}
N -900 -570 -900 -550 {lab=0}
N -40 -280 -40 -300 {lab=AZ}
N -40 -220 -40 -200 {lab=0}
N -40 120 -40 100 {lab=HIGH}
N -40 180 -40 200 {lab=0}
N -40 520 -40 500 {lab=LOW}
N -40 580 -40 600 {lab=0}
N 400 -590 400 -610 {lab=VDUT1}
N 400 -530 400 -510 {lab=0}
N 100 -460 80 -460 {lab=AZ}
N 100 -440 80 -440 {lab=V5A}
N 300 -420 320 -420 {lab=COMPA}
N 300 -380 320 -380 {lab=WRITEA}
N 100 -380 80 -380 {lab=VBP}
N 100 -360 80 -360 {lab=VBPC}
N 100 -340 80 -340 {lab=VBN}
N 200 -520 200 -540 {lab=VDUT1}
N 200 -280 200 -260 {lab=0}
N 400 -190 400 -210 {lab=VDUT2}
N 400 -130 400 -110 {lab=0}
N 100 -60 80 -60 {lab=HIGH}
N 100 -40 80 -40 {lab=AZ}
N 300 -20 320 -20 {lab=COMPH}
N 300 20 320 20 {lab=WRITEH}
N 100 20 80 20 {lab=VBP}
N 100 40 80 40 {lab=VBPC}
N 100 60 80 60 {lab=VBN}
N 200 -120 200 -140 {lab=VDUT2}
N 200 120 200 140 {lab=0}
N 400 210 400 190 {lab=VDUT3}
N 400 270 400 290 {lab=0}
N 100 340 80 340 {lab=LOW}
N 100 360 80 360 {lab=AZ}
N 300 380 320 380 {lab=COMPL}
N 300 420 320 420 {lab=WRITEL}
N 100 420 80 420 {lab=VBP}
N 100 440 80 440 {lab=VBPC}
N 100 460 80 460 {lab=VBN}
N 200 280 200 260 {lab=VDUT3}
N 200 520 200 540 {lab=0}
N 460 -390 460 -410 {lab=COMPA}
N 460 -330 460 -310 {lab=V5A}
T {bias references} -760 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -440 0 0 {name=MRP
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -650 -410 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -740 -440 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -650 -470 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -660 -440 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/isource.sym} -680 -340 0 0 {name=Ibp value=40n}
C {devices/lab_pin.sym} -680 -390 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/gnd.sym} -680 -290 0 0 {name=l6 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -500 -440 0 0 {name=MRC1
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -410 0 1 {name=l7 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} -540 -440 0 0 {name=l8 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -470 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 -440 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -320 0 0 {name=MRC2
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -290 0 1 {name=l11 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} -540 -320 0 0 {name=l12 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -350 0 1 {name=l13 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} -460 -320 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MRC3
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -170 0 1 {name=l15 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} -540 -200 0 0 {name=l16 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -230 0 1 {name=l17 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} -460 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -80 0 0 {name=MRC4
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -450 -50 0 1 {name=l19 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -540 -80 0 0 {name=l20 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -110 0 1 {name=l21 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} -460 -80 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/isource.sym} -480 80 0 0 {name=Ibpc value=40n}
C {devices/lab_pin.sym} -480 30 0 0 {name=l23 sig_type=std_logic lab=VBPC}
C {devices/gnd.sym} -480 130 0 0 {name=l24 lab=0}
C {devices/isource.sym} -300 -440 0 0 {name=Ibn value=1n}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 -390 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} -300 -320 0 0 {name=MRN
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -250 -350 0 1 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -340 -320 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/gnd.sym} -250 -290 0 0 {name=l29 lab=0}
C {devices/gnd.sym} -260 -320 0 0 {name=l30 lab=0}
C {devices/vsource.sym} -900 -600 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -900 -650 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -900 -550 0 0 {name=l32 lab=0}
C {devices/code_shown.sym} 900 -900 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/vsource.sym} -40 -250 0 0 {name=Vaz value=\{vaz\}}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l33 sig_type=std_logic lab=AZ}
C {devices/gnd.sym} -40 -200 0 0 {name=l34 lab=0}
C {devices/vsource.sym} -40 150 0 0 {name=Vhigh value=\{vaz+128*lsb\}}
C {devices/lab_pin.sym} -40 100 0 0 {name=l35 sig_type=std_logic lab=HIGH}
C {devices/gnd.sym} -40 200 0 0 {name=l36 lab=0}
C {devices/vsource.sym} -40 550 0 0 {name=Vlow value=\{vaz-10*lsb\}}
C {devices/lab_pin.sym} -40 500 0 0 {name=l37 sig_type=std_logic lab=LOW}
C {devices/gnd.sym} -40 600 0 0 {name=l38 lab=0}
T {autozero} 120 -600 0 0 0.3 0.3 {}
C {devices/vsource.sym} 400 -560 0 0 {name=Vdut1 value=\{vdd\}}
C {devices/lab_pin.sym} 400 -610 0 0 {name=l39 sig_type=std_logic lab=VDUT1}
C {devices/gnd.sym} 400 -510 0 0 {name=l40 lab=0}
C {mcbs_comparator.sym} 200 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l41 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l42 sig_type=std_logic lab=V5A}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l43 sig_type=std_logic lab=COMPA}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l44 sig_type=std_logic lab=WRITEA}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l45 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 200 -540 0 0 {name=l48 sig_type=std_logic lab=VDUT1}
C {devices/gnd.sym} 200 -260 0 0 {name=l49 lab=0}
T {resting high} 120 -200 0 0 0.3 0.3 {}
C {devices/vsource.sym} 400 -160 0 0 {name=Vdut2 value=\{vdd\}}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l50 sig_type=std_logic lab=VDUT2}
C {devices/gnd.sym} 400 -110 0 0 {name=l51 lab=0}
C {mcbs_comparator.sym} 200 0 0 0 {name=x2}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l52 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l53 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l54 sig_type=std_logic lab=COMPH}
C {devices/lab_pin.sym} 320 20 0 1 {name=l55 sig_type=std_logic lab=WRITEH}
C {devices/lab_pin.sym} 80 20 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 40 0 0 {name=l57 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 80 60 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l59 sig_type=std_logic lab=VDUT2}
C {devices/gnd.sym} 200 140 0 0 {name=l60 lab=0}
T {decided low} 120 200 0 0 0.3 0.3 {}
C {devices/vsource.sym} 400 240 0 0 {name=Vdut3 value=\{vdd\}}
C {devices/lab_pin.sym} 400 190 0 0 {name=l61 sig_type=std_logic lab=VDUT3}
C {devices/gnd.sym} 400 290 0 0 {name=l62 lab=0}
C {mcbs_comparator.sym} 200 400 0 0 {name=x3}
C {devices/lab_pin.sym} 80 340 0 0 {name=l63 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 80 360 0 0 {name=l64 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 320 380 0 1 {name=l65 sig_type=std_logic lab=COMPL}
C {devices/lab_pin.sym} 320 420 0 1 {name=l66 sig_type=std_logic lab=WRITEL}
C {devices/lab_pin.sym} 80 420 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 440 0 0 {name=l68 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 80 460 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 200 260 0 0 {name=l70 sig_type=std_logic lab=VDUT3}
C {devices/gnd.sym} 200 540 0 0 {name=l71 lab=0}
C {devices/res.sym} 460 -360 0 0 {name=Raz m=1 value=1k}
C {devices/lab_pin.sym} 460 -410 0 0 {name=l72 sig_type=std_logic lab=COMPA}
C {devices/lab_pin.sym} 460 -310 0 0 {name=l73 sig_type=std_logic lab=V5A}
C {devices/code_shown.sym} 900 -820 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param vaz=\{vdd/2 - 0.18\}
.param lsb=1.2m
.control
set num_threads=1
op
let supply_az_na = -i(vdut1) * 1e9
let supply_high_na = -i(vdut2) * 1e9
let supply_low_na = -i(vdut3) * 1e9
let supply_na = supply_az_na
if supply_high_na gt supply_na
  let supply_na = supply_high_na
end
if supply_low_na gt supply_na
  let supply_na = supply_low_na
end
print supply_az_na
print supply_high_na
print supply_low_na
print supply_na
.endc"}
