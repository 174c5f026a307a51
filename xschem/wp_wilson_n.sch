v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -330 80 -370 {lab=IIN}
N 80 -370 80 -400 {lab=IIN}
N 80 -370 200 -370 {lab=IIN}
N 200 -370 200 -300 {lab=IIN}
N 120 -300 200 -300 {lab=IIN}
N 200 -300 280 -300 {lab=IIN}
N 80 -270 80 -225 {lab=MID}
N 80 -225 80 -180 {lab=MID}
N 320 -330 320 -400 {lab=IOUT}
N 320 -270 320 -220 {lab=GATE}
N 320 -220 320 -180 {lab=GATE}
N 200 -220 320 -220 {lab=GATE}
N 200 -220 200 -150 {lab=GATE}
N 120 -150 200 -150 {lab=GATE}
N 200 -150 280 -150 {lab=GATE}
N 80 -120 80 -80 {lab=VSS}
N 80 -80 200 -80 {lab=VSS}
N 200 -80 320 -80 {lab=VSS}
N 320 -120 320 -80 {lab=VSS}
N 200 -80 200 -50 {lab=VSS}
C {devices/iopin.sym} 80 -400 0 1 {name=p1 lab=IIN}
C {devices/iopin.sym} 320 -400 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} 200 -50 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 1 {name=M1
L=1
W=4
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M2
L=1
W=4
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M3
L=1
W=4
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 1 {name=M4
L=1
W=4
nf=2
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
C {devices/lab_pin.sym} 80 -300 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -225 0 0 {name=l5 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l6 sig_type=std_logic lab=GATE}
