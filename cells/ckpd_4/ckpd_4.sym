v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CK dir=in}
T {CK} -75 -46 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PCK dir=out}
T {PCK} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 40 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
