v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
L 7 -140 -60 -120 -60 {}
T {inp} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
L 7 -140 -20 -120 -20 {}
T {inn} -115 -26 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
L 7 120 -60 140 -60 {}
T {outp} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
L 7 120 -20 140 -20 {}
T {outn} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=lsp dir=out}
L 7 120 20 140 20 {}
T {lsp} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=lsn dir=out}
L 7 120 60 140 60 {}
T {lsn} 115 54 0 1 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=cmfb dir=in}
L 7 -140 20 -120 20 {}
T {cmfb} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ibias dir=in}
L 7 -140 60 -120 60 {}
T {ibias} -115 54 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 7 0 -120 0 -100 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 7 0 100 0 120 {}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -124 0 0 0.2 0.2 {}
