v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -200 80 160 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=D0 dir=in}
T {D0} -75 -186 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=D1 dir=in}
T {D1} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=D2 dir=in}
T {D2} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=D3 dir=in}
T {D3} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=D4 dir=in}
T {D4} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=D5 dir=in}
T {D5} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D6 dir=in}
T {D6} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D7 dir=in}
T {D7} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PCK dir=in}
T {PCK} -75 -26 0 0 0.2 0.2 {}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=Z dir=out}
T {Z} 75 -186 0 1 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VDD dir=inout}
T {VDD} 75 -146 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VSS dir=inout}
T {VSS} 75 -106 0 1 0.2 0.2 {}
T {@symname} -40 140 0 0 0.2 0.2 {}
T {@name} -40 -220 0 0 0.2 0.2 {}
