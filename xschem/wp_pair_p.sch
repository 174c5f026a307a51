v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -270 120 -230 {lab=S}
N 120 -270 200 -270 {lab=S}
N 200 -270 280 -270 {lab=S}
N 280 -270 280 -230 {lab=S}
N 200 -300 200 -270 {lab=S}
N 120 -170 120 -120 {lab=DA}
N 280 -170 280 -120 {lab=DB}
N 40 -200 80 -200 {lab=GA}
N 320 -200 360 -200 {lab=GB}
C {devices/iopin.sym} 120 -120 0 1 {name=p1 lab=DA}
C {devices/iopin.sym} 280 -120 0 0 {name=p2 lab=DB}
C {devices/iopin.sym} 40 -200 0 1 {name=p3 lab=GA}
C {devices/iopin.sym} 360 -200 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} 200 -300 0 0 {name=p5 lab=S}
C {devices/iopin.sym} 200 -40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 1 {name=MB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 sig_type=std_logic lab=S}
