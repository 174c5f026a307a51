v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IIN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=IOUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {IIN} -55 -25 0 0 0.2 0.2 {}
T {IOUT} 55 -25 0 1 0.2 0.2 {}
T {VSS} 5 25 2 1 0.2 0.2 {}
