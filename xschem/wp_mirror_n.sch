v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -260 80 -230 {lab=IIN}
N 80 -300 80 -260 {lab=IIN}
N 80 -260 200 -260 {lab=IIN}
N 200 -260 200 -200 {lab=IIN}
N 120 -200 200 -200 {lab=IIN}
N 200 -200 280 -200 {lab=IIN}
N 320 -300 320 -230 {lab=IOUT}
N 80 -170 80 -130 {lab=VSS}
N 80 -130 200 -130 {lab=VSS}
N 200 -130 320 -130 {lab=VSS}
N 320 -170 320 -130 {lab=VSS}
N 200 -130 200 -100 {lab=VSS}
C {devices/iopin.sym} 80 -300 0 1 {name=p1 lab=IIN}
C {devices/iopin.sym} 320 -300 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} 200 -100 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 1 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
