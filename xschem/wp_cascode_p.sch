v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -380 220 -330 {lab=VDD}
N 220 -270 220 -250 {lab=MID}
N 220 -250 220 -230 {lab=MID}
N 220 -170 220 -120 {lab=OUT}
N 140 -300 180 -300 {lab=VB}
N 140 -200 180 -200 {lab=VBC}
C {devices/iopin.sym} 220 -120 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} 140 -300 0 1 {name=p2 lab=VB}
C {devices/iopin.sym} 140 -200 0 1 {name=p3 lab=VBC}
C {devices/iopin.sym} 220 -380 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MB
L=2
W=4
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MC
L=2
W=4
nf=2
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
C {devices/lab_pin.sym} 220 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l3 sig_type=std_logic lab=MID}
