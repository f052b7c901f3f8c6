v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NB dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TEST dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=TVBE dir=inout}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
T {VDD} -75 -67 0 0 0.2 0.2 {}
T {VSS} -75 53 0 0 0.2 0.2 {}
T {NB} -75 -27 0 0 0.2 0.2 {}
T {TEST} -75 13 0 0 0.2 0.2 {}
T {TVBE} 55 -7 0 0 0.2 0.2 {}
