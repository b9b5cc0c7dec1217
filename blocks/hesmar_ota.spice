* Hesmar folded cascode OTA
.subckt hesmar_ota inp inn outp outn lsp lsn cmfb ibias VDD VSS
* input pair
XMIP1 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 1 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIP2 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 2 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIP3 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 3 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIP4 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 4 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIP5 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 5 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIP6 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 6 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIP7 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 7 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIP8 fn inp tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inp unit 8 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN1 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 1 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN2 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 2 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN3 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 3 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN4 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 4 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN5 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 5 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN6 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 6 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN7 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 7 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
XMIN8 fp inn tail tail sky130_fd_pr__pfet_01v8 W=450 L=1 ; inn unit 8 of 8, c_iss = Cin at 2 uA with the drawn wiring (make size gives 514.75 for the bare device), L = 1 for the least K_F, bulk on the tail
* bias reference
XMR1 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; pin diode unit 1 of 2, 0.25 uA each
XMR2 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; pin diode unit 2 of 2, 0.25 uA each
* tail source
XMT1 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 1 of 16, 4 uA in all
XMT2 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 2 of 16, 4 uA in all
XMT3 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 3 of 16, 4 uA in all
XMT4 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 4 of 16, 4 uA in all
XMT5 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 5 of 16, 4 uA in all
XMT6 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 6 of 16, 4 uA in all
XMT7 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 7 of 16, 4 uA in all
XMT8 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 8 of 16, 4 uA in all
XMT9 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 9 of 16, 4 uA in all
XMT10 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 10 of 16, 4 uA in all
XMT11 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 11 of 16, 4 uA in all
XMT12 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 12 of 16, 4 uA in all
XMT13 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 13 of 16, 4 uA in all
XMT14 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 14 of 16, 4 uA in all
XMT15 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 15 of 16, 4 uA in all
XMT16 tail ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; tail unit 16 of 16, 4 uA in all
* bias feeds
XMQ1 vbn ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; sink diode feed, 1 of 2
XMQ2 vbn ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; sink diode feed, 2 of 2
XMQ3 vbnc ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; NMOS cascode stack feed, 0.25 uA
XMQ4 vbf ibias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ; follower line feed, 0.25 uA
* sink bias
XMD1 vbn vbn sbn VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink diode, one unit at 0.5 uA
XRD1 sbn VSS VSS sky130_fd_pr__res_high_po W=0.35 L=616 ; six times the sink resistor
* NMOS cascode bias
XMD2 vbnc vbnc nb1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; cascode replica unit at 0.25 uA, as the cascodes
XRD21 nb1 nb2 VSS sky130_fd_pr__res_high_po W=0.35 L=500 ; segment 1 of 4, puts the folding nodes 0.19 V above the sink resistors
XRD22 nb2 nb3 VSS sky130_fd_pr__res_high_po W=0.35 L=500 ; segment 2 of 4, puts the folding nodes 0.19 V above the sink resistors
XRD23 nb3 nb4 VSS sky130_fd_pr__res_high_po W=0.35 L=500 ; segment 3 of 4, puts the folding nodes 0.19 V above the sink resistors
XRD24 nb4 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=500 ; segment 4 of 4, puts the folding nodes 0.19 V above the sink resistors
* follower line
XMF1 vbf vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; line diode unit 1 of 5, 50 nA each
XMF2 vbf vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; line diode unit 2 of 5, 50 nA each
XMF3 vbf vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; line diode unit 3 of 5, 50 nA each
XMF4 vbf vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; line diode unit 4 of 5, 50 nA each
XMF5 vbf vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; line diode unit 5 of 5, 50 nA each
XMH1 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 1 of 10
XMH2 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 2 of 10
XMH3 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 3 of 10
XMH4 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 4 of 10
XMH5 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 5 of 10
XMH6 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 6 of 10
XMH7 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 7 of 10
XMH8 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 8 of 10
XMH9 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 9 of 10
XMH10 vbp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; top diode sink unit 10 of 10
XMK1 vbpc vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; PMOS cascode stack sink unit 1 of 5
XMK2 vbpc vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; PMOS cascode stack sink unit 2 of 5
XMK3 vbpc vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; PMOS cascode stack sink unit 3 of 5
XMK4 vbpc vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; PMOS cascode stack sink unit 4 of 5
XMK5 vbpc vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; PMOS cascode stack sink unit 5 of 5
* top source bias
XMD3 vbp vbp sbp VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ; diode of the fixed top unit, 0.5 uA
XRD3 VDD sbp VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; same degeneration as the top units
* PMOS cascode bias
XRD41 VDD pb1 VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; segment 1 of 4, puts the top nodes 0.2 V below the top resistors
XRD42 pb1 pb2 VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; segment 2 of 4, puts the top nodes 0.2 V below the top resistors
XRD43 pb2 pb3 VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; segment 3 of 4, puts the top nodes 0.2 V below the top resistors
XRD44 pb3 pb4 VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; segment 4 of 4, puts the top nodes 0.2 V below the top resistors
XMD4 vbpc vbpc pb4 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; cascode replica unit at 0.25 uA, as the cascodes
* folding node sinks
XMSP1 fp vbn ssp VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 1 of 6, 0.5 uA each
XMSP2 fp vbn ssp VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 2 of 6, 0.5 uA each
XMSP3 fp vbn ssp VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 3 of 6, 0.5 uA each
XMSP4 fp vbn ssp VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 4 of 6, 0.5 uA each
XMSP5 fp vbn ssp VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 5 of 6, 0.5 uA each
XMSP6 fp vbn ssp VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 6 of 6, 0.5 uA each
XRSP ssp VSS VSS sky130_fd_pr__res_high_po W=1.41 L=443.5 ; sink degeneration, 0.3 V at 3 uA, quiets the sink 1/f; W=1.41 for 0.09% matching, the largest part of the OTA offset
XMSN1 fn vbn ssn VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 1 of 6, 0.5 uA each
XMSN2 fn vbn ssn VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 2 of 6, 0.5 uA each
XMSN3 fn vbn ssn VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 3 of 6, 0.5 uA each
XMSN4 fn vbn ssn VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 4 of 6, 0.5 uA each
XMSN5 fn vbn ssn VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 5 of 6, 0.5 uA each
XMSN6 fn vbn ssn VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ; sink unit 6 of 6, 0.5 uA each
XRSN ssn VSS VSS sky130_fd_pr__res_high_po W=1.41 L=443.5 ; sink degeneration, as XRSP
* NMOS cascodes
XMCP1 outp vbnc fp VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 1 of 4, 0.25 uA each
XMCP2 outp vbnc fp VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 2 of 4, 0.25 uA each
XMCP3 outp vbnc fp VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 3 of 4, 0.25 uA each
XMCP4 outp vbnc fp VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 4 of 4, 0.25 uA each
XMCN1 outn vbnc fn VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 1 of 4, 0.25 uA each
XMCN2 outn vbnc fn VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 2 of 4, 0.25 uA each
XMCN3 outn vbnc fn VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 3 of 4, 0.25 uA each
XMCN4 outn vbnc fn VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; L=4 for cascode gain, cascode unit 4 of 4, 0.25 uA each
* PMOS cascodes
XMPP1 outp vbpc tp VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 1 of 4, 0.25 uA each
XMPP2 outp vbpc tp VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 2 of 4, 0.25 uA each
XMPP3 outp vbpc tp VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 3 of 4, 0.25 uA each
XMPP4 outp vbpc tp VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 4 of 4, 0.25 uA each
XMPN1 outn vbpc tn VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 1 of 4, 0.25 uA each
XMPN2 outn vbpc tn VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 2 of 4, 0.25 uA each
XMPN3 outn vbpc tn VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 3 of 4, 0.25 uA each
XMPN4 outn vbpc tn VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ; L=4 for cascode gain, cascode unit 4 of 4, 0.25 uA each
* top sources
XMUP tp vbp sup VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ; fixed half of the top current, 0.5 uA, 64 um2 so its mismatch stays below the input pair's
XRUP VDD sup VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; top degeneration, 0.2 V
XMVP tp cmfb svp VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ; steered half, mirrors the common mode amplifier diode
XRVP VDD svp VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; top degeneration, 0.2 V
XMUN tn vbp sun VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ; fixed half of the top current, 0.5 uA
XRUN VDD sun VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; top degeneration, 0.2 V
XMVN tn cmfb svn VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ; steered half, mirrors the common mode amplifier diode
XRVN VDD svn VSS sky130_fd_pr__res_high_po W=0.35 L=410 ; top degeneration, 0.2 V
* level shift followers
XML1 VDD outp lsp VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ; follower of outp, lvt so the chain sits high enough to turn on in settle, VGS 0.47 V at ss, 0 C
XML2 VDD outn lsn VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ; follower of outn
XMLP1 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 1 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP2 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 2 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP3 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 3 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP4 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 4 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP5 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 5 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP6 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 6 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP7 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 7 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP8 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 8 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP9 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 9 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLP10 lsp vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 10 of 10, 0.5 uA keeps the follower far stiffer than the pseudo-resistor when on
XMLN1 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 1 of 10
XMLN2 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 2 of 10
XMLN3 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 3 of 10
XMLN4 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 4 of 10
XMLN5 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 5 of 10
XMLN6 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 6 of 10
XMLN7 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 7 of 10
XMLN8 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 8 of 10
XMLN9 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 9 of 10
XMLN10 lsn vbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ; follower sink unit 10 of 10
.ends
