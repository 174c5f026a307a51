v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -280 220 -230 {lab=A}
N 220 -170 220 -140 {lab=B}
N 220 -140 300 -140 {lab=B}
N 140 -200 180 -200 {lab=CK}
N 220 -140 220 -110 {lab=B}
N 140 -80 180 -80 {lab=CKB}
C {devices/iopin.sym} 220 -280 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 300 -140 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 140 -200 0 1 {name=p3 lab=CK}
C {devices/iopin.sym} 140 -80 0 1 {name=p4 lab=CKB}
C {devices/iopin.sym} 200 20 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MS
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MD
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l3 sig_type=std_logic lab=B}
