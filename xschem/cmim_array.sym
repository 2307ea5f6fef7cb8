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
L 4 0 50 120 50 {}
L 4 120 -10 120 50 {}
L 4 0 -10 0 50 {}
T {@symname} 60 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 55 0 0 0.3 0.3 {hcenter=true}
B 5 -2.5 7.5 2.5 12.5 {name=TOP dir=inout}
T {TOP} 5 4 0 0 0.2 0.2 {}
B 5 -2.5 27.5 2.5 32.5 {name=BOTTOM dir=inout}
T {BOTTOM} 5 24 0 0 0.2 0.2 {}
