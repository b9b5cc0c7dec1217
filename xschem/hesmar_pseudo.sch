v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hesmar pfet pseudo-resistor} -300 -280 0 0 0.6 0.6 {}
T {One device per gate. Off with the line at VDD, on with the line at VSS to settle the gate.} -300 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 120 0 1 {name=p1 lab=gate}
C {devices/iopin.sym} 620 -100 0 0 {name=p2 lab=follower}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=line}
C {devices/iopin.sym} -300 180 0 1 {name=p4 lab=VSS}
T {Switched device} 60 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1 W=0.42 L=0.35}
T {only a minimum p+ diffusion on the gate,
lvt so it turns on with the line at VSS} 60 40 0 0 0.25 0.25 {}
N 20 0 20 -30 {lab=follower}
N 20 -30 20 -100 {lab=follower}
N 20 -100 460 -100 {lab=follower}
N 460 -100 620 -100 {lab=follower}
N 20 30 20 120 {lab=gate}
N -300 120 20 120 {lab=gate}
N -300 0 -160 0 {lab=line}
N -160 0 -20 0 {lab=line}
T {Well} 480 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 460 -70 0 0 {name=D1 model=model__parasitic__diode_pd2nw spiceprefix=X area=3.0 perim=7.2}
T {n-well of the device and its tap
on the return, est. 2.5 x 1.2 um} 480 30 0 0 0.25 0.25 {}
N 460 -40 460 180 {lab=VSS}
N -300 180 460 180 {lab=VSS}
T {Gate line} -270 -80 0 0 0.3 0.3 {}
C {devices/capa.sym} -160 30 0 0 {name=CLINE value=1f m=1}
T {wire load, 10 um to the gate} -270 -50 0 0 0.25 0.25 {}
N -160 60 -160 80 {lab=VSS}
C {devices/lab_pin.sym} -160 80 0 0 {name=l1 lab=VSS}
