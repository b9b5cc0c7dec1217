* Hesmar pfet pseudo-resistor
.subckt hesmar_pseudo gate follower line VSS
* switched device
XM1 gate line follower follower sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ; only a minimum p+ diffusion on the gate, lvt so it turns on with the line at VSS
* well
XD1 VSS follower sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=7.2 ; well of the device and its tap on the return, est. 2.5x1.2 um
* gate line
CLINE line VSS 1f ; wire load 10 um to the gate
.ends
