* Hesmar common mode feedback amplifier
.subckt hesmar_cmfb outp outn vcm cmfb ibias VDD VSS
* bias reference
XMR1 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; pin diode unit 1 of 2, 0.25 uA each
XMR2 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; pin diode unit 2 of 2
XMQ1 vbt ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; 0.25 uA into the tail diode
XMD1 vbt vbt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ; tail diode, one tail unit
* split tails
XMTA1 sa1 vbt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ; 0.25 uA tail, weak inversion for a low drop
XMTA2 sa2 vbt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ; 0.25 uA tail, weak inversion for a low drop
XMTB1 sb1 vbt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ; 0.25 uA tail, weak inversion for a low drop
XMTB2 sb2 vbt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ; 0.25 uA tail, weak inversion for a low drop
* sense pairs
XMA1 sum outp sa1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ; senses outp, low threshold to sense 0.81 V at 1.62 V
XMA2 cmfb vcm sa2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ; reference side of the outp pair
XRA sa1 sa2 VSS sky130_fd_pr__res_high_po W=0.35 L=400 ; degeneration, CM gain at 0.125 V swing stays 0.8 of small signal
XMB1 sum outn sb1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ; senses outn
XMB2 cmfb vcm sb2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ; reference side of the outn pair
XRB sb1 sb2 VSS sky130_fd_pr__res_high_po W=0.35 L=400 ; degeneration, CM gain at 0.125 V swing stays 0.8 of small signal
* summing loads
XML1 cmfb cmfb sl1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ; diode matched to the steered top units of the OTA
XRL1 VDD sl1 VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; same degeneration as those units
XML2 sum sum sl2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ; dummy diode, equal drain levels in both pairs
XRL2 VDD sl2 VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; as the cmfb diode
.ends
