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
L 4 0 70 120 70 {}
L 4 120 -10 120 70 {}
L 4 0 -10 0 70 {}
T {@symname} 60 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 75 0 0 0.3 0.3 {hcenter=true}
B 5 -2.5 7.5 2.5 12.5 {name=IN dir=inout}
T {IN} 5 4 0 0 0.2 0.2 {}
B 5 -2.5 27.5 2.5 32.5 {name=OUT dir=inout}
T {OUT} 5 24 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {VSS} 5 44 0 0 0.2 0.2 {}
