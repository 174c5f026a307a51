v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wp_pair_n.sym} 200 -500 0 0 {name=x0}
C {devices/lab_pin.sym} 170 -580 0 0 {name=l1 sig_type=std_logic lab=DA0}
C {devices/lab_pin.sym} 230 -580 0 1 {name=l2 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l3 sig_type=std_logic lab=GA0}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l4 sig_type=std_logic lab=GB0}
C {devices/lab_pin.sym} 170 -420 0 0 {name=l5 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 230 -420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {wp_pair_n.sym} 500 -500 0 0 {name=x1}
C {devices/lab_pin.sym} 470 -580 0 0 {name=l7 sig_type=std_logic lab=DA1}
C {devices/lab_pin.sym} 530 -580 0 1 {name=l8 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l9 sig_type=std_logic lab=GA1}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l10 sig_type=std_logic lab=GB1}
C {devices/lab_pin.sym} 470 -420 0 0 {name=l11 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 530 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {wp_pair_n.sym} 200 -200 0 0 {name=x2}
C {devices/lab_pin.sym} 170 -280 0 0 {name=l13 sig_type=std_logic lab=DA2}
C {devices/lab_pin.sym} 230 -280 0 1 {name=l14 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l15 sig_type=std_logic lab=GA2}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l16 sig_type=std_logic lab=GB2}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l17 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 230 -120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {wp_pair_n.sym} 500 -200 0 0 {name=x3}
C {devices/lab_pin.sym} 470 -280 0 0 {name=l19 sig_type=std_logic lab=DA3}
C {devices/lab_pin.sym} 530 -280 0 1 {name=l20 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l21 sig_type=std_logic lab=GA3}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l22 sig_type=std_logic lab=GB3}
C {devices/lab_pin.sym} 470 -120 0 0 {name=l23 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 530 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -100 -570 0 1 {name=p1 lab=DA0}
C {devices/iopin.sym} -100 -540 0 1 {name=p2 lab=DB0}
C {devices/iopin.sym} -100 -510 0 1 {name=p3 lab=GA0}
C {devices/iopin.sym} -100 -480 0 1 {name=p4 lab=GB0}
C {devices/iopin.sym} -100 -450 0 1 {name=p5 lab=S0}
C {devices/iopin.sym} -100 -420 0 1 {name=p6 lab=DA1}
C {devices/iopin.sym} -100 -390 0 1 {name=p7 lab=DB1}
C {devices/iopin.sym} -100 -360 0 1 {name=p8 lab=GA1}
C {devices/iopin.sym} -100 -330 0 1 {name=p9 lab=GB1}
C {devices/iopin.sym} -100 -300 0 1 {name=p10 lab=S1}
C {devices/iopin.sym} -100 -270 0 1 {name=p11 lab=DA2}
C {devices/iopin.sym} -100 -240 0 1 {name=p12 lab=DB2}
C {devices/iopin.sym} -100 -210 0 1 {name=p13 lab=GA2}
C {devices/iopin.sym} -100 -180 0 1 {name=p14 lab=GB2}
C {devices/iopin.sym} -100 -150 0 1 {name=p15 lab=S2}
C {devices/iopin.sym} -100 -120 0 1 {name=p16 lab=DA3}
C {devices/iopin.sym} -100 -90 0 1 {name=p17 lab=DB3}
C {devices/iopin.sym} -100 -60 0 1 {name=p18 lab=GA3}
C {devices/iopin.sym} -100 -30 0 1 {name=p19 lab=GB3}
C {devices/iopin.sym} -100 0 0 1 {name=p20 lab=S3}
C {devices/iopin.sym} -100 30 0 1 {name=p21 lab=VSS}
