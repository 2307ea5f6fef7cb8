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
L 4 0 110 120 110 {}
L 4 120 -10 120 110 {}
L 4 0 -10 0 110 {}
T {@symname} 60 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 115 0 0 0.3 0.3 {hcenter=true}
B 5 -2.5 7.5 2.5 12.5 {name=VP dir=inout}
T {VP} 5 4 0 0 0.2 0.2 {}
B 5 -2.5 27.5 2.5 32.5 {name=VN dir=inout}
T {VN} 5 24 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=VTUNE dir=inout}
T {VTUNE} 5 44 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VB dir=inout}
T {VB} 5 64 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VSS} 5 84 0 0 0.2 0.2 {}
