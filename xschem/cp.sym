v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -10 120 -10 {}
L 4 0 130 120 130 {}
L 4 120 -10 120 130 {}
L 4 0 -10 0 130 {}
T {@symname} 60 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 135 0 0 0.3 0.3 {hcenter=true}
B 5 -2.5 7.5 2.5 12.5 {name=VDD dir=inout}
T {VDD} 5 4 0 0 0.2 0.2 {}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
T {VSS} 5 24 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=IREF dir=inout}
T {IREF} 5 44 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=UP dir=inout}
T {UP} 5 64 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=DN dir=inout}
T {DN} 5 84 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=OUT dir=inout}
T {OUT} 5 104 0 0 0.2 0.2 {}
