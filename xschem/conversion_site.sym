v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname iph=@iph force=@force vforce=@vforce"
template="name=x1 iph=0 force=0 vforce=0"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=RAMP dir=inout}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=BITX dir=inout}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=S dir=inout}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=AZ dir=inout}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RWL dir=inout}
L 4 100 -120 120 -120 {}
B 5 117.5 -122.5 122.5 -117.5 {name=BL dir=inout}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBP dir=inout}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBPC dir=inout}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBN dir=inout}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN dir=inout}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=FORCE dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -155 0 0 0.2 0.2 {}
T {iph=@iph} -95 100 0 0 0.2 0.2 {}
T {RAMP} -95 -125 0 0 0.2 0.2 {}
T {BITX} -95 -105 0 0 0.2 0.2 {}
T {S} -95 -85 0 0 0.2 0.2 {}
T {AZ} -95 -65 0 0 0.2 0.2 {}
T {RWL} -95 -45 0 0 0.2 0.2 {}
T {BL} 95 -125 0 1 0.2 0.2 {}
T {VBP} -95 35 0 0 0.2 0.2 {}
T {VBPC} -95 55 0 0 0.2 0.2 {}
T {VBN} -95 75 0 0 0.2 0.2 {}
T {EN} -95 -25 0 0 0.2 0.2 {}
T {FORCE} -95 -5 0 0 0.2 0.2 {}
