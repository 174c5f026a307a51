v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -700 0 1 {name=p1 lab=RAMP}
C {devices/iopin.sym} -160 -660 0 1 {name=p2 lab=BITX}
C {devices/iopin.sym} -160 -620 0 1 {name=p3 lab=S0}
C {devices/iopin.sym} -160 -580 0 1 {name=p4 lab=S1}
C {devices/iopin.sym} -160 -540 0 1 {name=p5 lab=S2}
C {devices/iopin.sym} -160 -500 0 1 {name=p6 lab=S3}
C {devices/iopin.sym} -160 -460 0 1 {name=p7 lab=AZ}
C {devices/iopin.sym} -160 -420 0 1 {name=p8 lab=RWL}
C {devices/iopin.sym} -160 -380 0 1 {name=p9 lab=BL}
C {devices/iopin.sym} -160 -340 0 1 {name=p10 lab=VBP}
C {devices/iopin.sym} -160 -300 0 1 {name=p11 lab=VBPC}
C {devices/iopin.sym} -160 -260 0 1 {name=p12 lab=VBN}
C {devices/iopin.sym} -160 -220 0 1 {name=p13 lab=PD0}
C {devices/iopin.sym} -160 -180 0 1 {name=p14 lab=PD1}
C {devices/iopin.sym} -160 -140 0 1 {name=p15 lab=PD2}
C {devices/iopin.sym} -160 -100 0 1 {name=p16 lab=PD3}
C {devices/iopin.sym} -160 -60 0 1 {name=p17 lab=COMP}
C {devices/iopin.sym} -160 -20 0 1 {name=p18 lab=VDD}
C {devices/iopin.sym} -160 20 0 1 {name=p19 lab=VSS}
T {comparator} 300 -760 0 0 0.3 0.3 {}
C {mcbs_comparator.sym} 400 -600 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -660 0 0 {name=l1 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 300 -640 0 0 {name=l2 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 500 -620 0 1 {name=l3 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 500 -580 0 1 {name=l4 sig_type=std_logic lab=WRITE}
C {devices/lab_pin.sym} 300 -580 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 300 -540 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 400 -720 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {autozero switch M4 and its clock inverter} 640 -760 0 0 0.3 0.3 {}
C {wp_switch_n.sym} 740 -600 0 0 {name=x2}
C {devices/lab_pin.sym} 660 -600 0 0 {name=l10 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l11 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 720 -660 0 0 {name=l12 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 760 -660 0 1 {name=l13 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 740 -540 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -660 0 0 {name=MAZP
L=0.15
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
C {devices/lab_pin.sym} 1020 -690 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l16 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l17 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -540 0 0 {name=MAZN
L=0.15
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
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l19 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 980 -540 0 0 {name=l20 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -540 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {pixel select switches} 160 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MS0
L=0.15
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l23 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l24 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l25 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MS1
L=0.15
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l27 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l28 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l29 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MS2
L=0.15
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l31 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l32 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l33 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MS3
L=0.15
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l35 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l36 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l37 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {pixel clamps} 160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MCL0
L=1
W=2.4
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
C {devices/lab_pin.sym} 220 -150 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l41 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MCL1
L=1
W=2.4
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
C {devices/lab_pin.sym} 420 -150 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l45 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MCL2
L=1
W=2.4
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
C {devices/lab_pin.sym} 620 -150 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l49 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=MCL3
L=1
W=2.4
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
C {devices/lab_pin.sym} 820 -150 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l53 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {hold capacitor C5, and a p-channel device whose p+ diffusions on V5 cancel the n+ leakage} 1000 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -240 0 0 {name=XC5 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l55 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 1100 -210 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -240 0 0 {name=MPC
L=0.15
W=4.1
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
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l57 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l58 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l67 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {2T latch: write device M1, read device M2, storage capacitor XST} 1000 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=M1
L=2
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
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l59 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l60 sig_type=std_logic lab=WRITE}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l61 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M2
L=0.15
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
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l63 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l64 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l65 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -60 0 0 {name=XST model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l69 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {sink on COMP during autozero, for the restoring stage's current at the trip} 860 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MBS
L=0.15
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l901 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l902 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l903 sig_type=std_logic lab=BAL}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l904 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=MBN
L=12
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
C {devices/lab_pin.sym} 920 -350 0 1 {name=l905 sig_type=std_logic lab=BAL}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l906 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l908 sig_type=std_logic lab=VSS}
