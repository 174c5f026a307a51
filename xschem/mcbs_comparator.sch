v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -610 210 -610 {lab=S}
N 140 -640 120 -640 {lab=VBP}
N 180 -670 210 -670 {lab=VDD}
N 180 -640 200 -640 {lab=VDD}
N 100 -450 130 -450 {lab=X}
N 60 -480 40 -480 {lab=RAMP}
N 100 -510 130 -510 {lab=S}
N 100 -480 120 -480 {lab=S}
N 280 -450 310 -450 {lab=VSS}
N 240 -480 220 -480 {lab=V5}
N 280 -510 310 -510 {lab=S}
N 280 -480 300 -480 {lab=S}
N 580 -350 610 -350 {lab=X}
N 540 -320 520 -320 {lab=X}
N 580 -290 610 -290 {lab=MID}
N 580 -320 600 -320 {lab=VSS}
N 580 -210 610 -210 {lab=MID}
N 540 -180 520 -180 {lab=G}
N 580 -150 610 -150 {lab=VSS}
N 580 -180 600 -180 {lab=VSS}
N 780 -350 810 -350 {lab=COMP}
N 740 -320 720 -320 {lab=X}
N 780 -290 810 -290 {lab=G}
N 780 -320 800 -320 {lab=VSS}
N 780 -210 810 -210 {lab=G}
N 740 -180 720 -180 {lab=G}
N 780 -150 810 -150 {lab=VSS}
N 780 -180 800 -180 {lab=VSS}
N 780 -610 810 -610 {lab=Y}
N 740 -640 720 -640 {lab=VBP}
N 780 -670 810 -670 {lab=VDD}
N 780 -640 800 -640 {lab=VDD}
N 780 -450 810 -450 {lab=COMP}
N 740 -480 720 -480 {lab=VBPC}
N 780 -510 810 -510 {lab=Y}
N 780 -480 800 -480 {lab=VDD}
N 1080 -610 1110 -610 {lab=SENSE}
N 1040 -640 1020 -640 {lab=VBPC}
N 1080 -670 1110 -670 {lab=COMP}
N 1080 -640 1100 -640 {lab=VDD}
N 1080 -450 1110 -450 {lab=VSS}
N 1040 -480 1020 -480 {lab=VBPC}
N 1080 -510 1110 -510 {lab=COMP}
N 1080 -480 1100 -480 {lab=VDD}
N 1080 -350 1110 -350 {lab=SENSE}
N 1040 -320 1020 -320 {lab=VBN}
N 1080 -290 1110 -290 {lab=VSS}
N 1080 -320 1100 -320 {lab=VSS}
N 1440 -610 1470 -610 {lab=PULL}
N 1400 -640 1380 -640 {lab=VBP}
N 1440 -670 1470 -670 {lab=VDD}
N 1440 -640 1460 -640 {lab=VDD}
N 1440 -510 1470 -510 {lab=WRITEB}
N 1400 -480 1380 -480 {lab=SENSE}
N 1440 -450 1470 -450 {lab=VSS}
N 1440 -480 1460 -480 {lab=VSS}
N 1440 -290 1470 -290 {lab=WRITE}
N 1400 -320 1380 -320 {lab=WRITEB}
N 1440 -350 1470 -350 {lab=VDD}
N 1440 -320 1460 -320 {lab=VDD}
N 1440 -210 1470 -210 {lab=WRITE}
N 1400 -180 1380 -180 {lab=WRITEB}
N 1440 -150 1470 -150 {lab=VSS}
N 1440 -180 1460 -180 {lab=VSS}
N 1800 -610 1830 -610 {lab=WRITEB}
N 1760 -640 1740 -640 {lab=VBP}
N 1800 -670 1830 -670 {lab=PULL}
N 1800 -640 1820 -640 {lab=VDD}
C {devices/iopin.sym} -160 -700 0 1 {name=p1 lab=RAMP}
C {devices/iopin.sym} -160 -660 0 1 {name=p2 lab=V5}
C {devices/iopin.sym} -160 -620 0 1 {name=p3 lab=COMP}
C {devices/iopin.sym} -160 -580 0 1 {name=p4 lab=WRITE}
C {devices/iopin.sym} -160 -540 0 1 {name=p5 lab=VBP}
C {devices/iopin.sym} -160 -500 0 1 {name=p6 lab=VBPC}
C {devices/iopin.sym} -160 -460 0 1 {name=p7 lab=VBN}
C {devices/iopin.sym} -160 -420 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -160 -380 0 1 {name=p9 lab=VSS}
T {tail and input pair} 40 -760 0 0 0.3 0.3 {}
T {Wilson mirror and cascode load} 500 -760 0 0 0.3 0.3 {}
T {restoring stage} 1000 -760 0 0 0.3 0.3 {}
T {WRITEB pull-down and pull-up, output inverter} 1380 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -640 0 0 {name=MT
L=2.35
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -610 0 1 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 -640 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 210 -670 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 80 -480 0 0 {name=MR
L=0.5
W=5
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
C {devices/lab_pin.sym} 130 -450 0 1 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 40 -480 0 0 {name=l6 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 130 -510 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l8 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 260 -480 0 0 {name=MV
L=0.5
W=10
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
C {devices/lab_pin.sym} 310 -450 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l10 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 310 -510 0 1 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l12 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 560 -320 0 0 {name=MW4
L=1
W=3.33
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
C {devices/lab_pin.sym} 610 -350 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 610 -290 0 1 {name=l15 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -180 0 0 {name=MW1
L=1
W=4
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
C {devices/lab_pin.sym} 610 -210 0 1 {name=l17 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l18 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 610 -150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -320 0 0 {name=MW3
L=1
W=10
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
C {devices/lab_pin.sym} 810 -350 0 1 {name=l21 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 810 -290 0 1 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -180 0 0 {name=MW2
L=1
W=12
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
C {devices/lab_pin.sym} 810 -210 0 1 {name=l25 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l26 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 810 -150 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -640 0 0 {name=ML
L=2.35
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -610 0 1 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 -640 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 810 -670 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -640 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -480 0 0 {name=MC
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
C {devices/lab_pin.sym} 810 -450 0 1 {name=l33 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l34 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 810 -510 0 1 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -640 0 0 {name=MS
L=0.5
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
C {devices/lab_pin.sym} 1110 -610 0 1 {name=l37 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1020 -640 0 0 {name=l38 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1110 -670 0 1 {name=l39 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1100 -640 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -480 0 0 {name=MK
L=0.5
W=7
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
C {devices/lab_pin.sym} 1110 -450 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1110 -510 0 1 {name=l43 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1100 -480 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -320 0 0 {name=MN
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
C {devices/lab_pin.sym} 1110 -350 0 1 {name=l45 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1110 -290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -640 0 0 {name=MP1
L=10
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
C {sky130_fd_pr/pfet_01v8.sym} 1780 -640 0 0 {name=MP3
L=10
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
C {devices/lab_pin.sym} 1830 -610 0 1 {name=l90 sig_type=std_logic lab=WRITEB}
C {devices/lab_pin.sym} 1740 -640 0 0 {name=l91 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1830 -670 0 1 {name=l92 sig_type=std_logic lab=PULL}
C {devices/lab_pin.sym} 1820 -640 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1470 -610 0 1 {name=l49 sig_type=std_logic lab=PULL}
C {devices/lab_pin.sym} 1380 -640 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1470 -670 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -640 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -480 0 0 {name=MN1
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
C {devices/lab_pin.sym} 1470 -510 0 1 {name=l53 sig_type=std_logic lab=WRITEB}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=l54 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1470 -450 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -480 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -320 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1470 -290 0 1 {name=l57 sig_type=std_logic lab=WRITE}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l58 sig_type=std_logic lab=WRITEB}
C {devices/lab_pin.sym} 1470 -350 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -320 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -180 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1470 -210 0 1 {name=l61 sig_type=std_logic lab=WRITE}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l62 sig_type=std_logic lab=WRITEB}
C {devices/lab_pin.sym} 1470 -150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l64 sig_type=std_logic lab=VSS}
