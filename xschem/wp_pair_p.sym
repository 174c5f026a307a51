v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -30 -80 -30 -60 {}
L 4 30 -80 30 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -30 60 -30 80 {}
L 4 30 60 30 80 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=DA dir=inout}
B 5 27.5 -82.5 32.5 -77.5 {name=DB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=GA dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=GB dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=S dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {DA} -35 -55 0 0 0.2 0.2 {}
T {DB} 25 -55 0 0 0.2 0.2 {}
T {GA} -55 -5 0 0 0.2 0.2 {}
T {GB} 55 -5 0 1 0.2 0.2 {}
T {S} -35 45 0 0 0.2 0.2 {}
T {VSS} 25 45 0 0 0.2 0.2 {}
