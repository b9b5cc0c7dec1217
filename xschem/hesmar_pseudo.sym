v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 70 -20 {}
L 4 -70 20 70 20 {}
L 4 -70 -20 -70 20 {}
L 4 70 -20 70 20 {}
L 4 -20 -4 -15 -12 {}
L 4 -15 -12 -5 4 {}
L 4 -5 4 5 -12 {}
L 4 5 -12 15 4 {}
L 4 15 4 20 -4 {}
L 7 -100 0 -70 0 {}
L 7 70 0 100 0 {}
L 7 -30 20 -30 50 {}
L 7 30 20 30 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=gate dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=follower dir=inout}
B 5 -32.5 47.5 -27.5 52.5 {name=line dir=in}
B 5 27.5 47.5 32.5 52.5 {name=VSS dir=inout}
T {@name} -70 -38 0 0 0.2 0.2 {}
T {@symname} 70 -38 0 1 0.2 0.2 {}
T {gate} -66 -8 0 0 0.2 0.2 {}
T {follower} 66 -8 0 1 0.2 0.2 {}
T {line} -26 24 0 0 0.2 0.2 {}
T {VSS} 34 24 0 0 0.2 0.2 {}
