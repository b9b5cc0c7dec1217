* Hesmar input network
.subckt hesmar_input inp inn gp gn outp outn lsp lsn settle VDD VSS
* input capacitor gp
XCIP1 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 1 of 100, 100 fF, top plate on the gate
XCIP2 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 2 of 100, 100 fF, top plate on the gate
XCIP3 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 3 of 100, 100 fF, top plate on the gate
XCIP4 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 4 of 100, 100 fF, top plate on the gate
XCIP5 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 5 of 100, 100 fF, top plate on the gate
XCIP6 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 6 of 100, 100 fF, top plate on the gate
XCIP7 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 7 of 100, 100 fF, top plate on the gate
XCIP8 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 8 of 100, 100 fF, top plate on the gate
XCIP9 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 9 of 100, 100 fF, top plate on the gate
XCIP10 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 10 of 100, 100 fF, top plate on the gate
XCIP11 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 11 of 100, 100 fF, top plate on the gate
XCIP12 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 12 of 100, 100 fF, top plate on the gate
XCIP13 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 13 of 100, 100 fF, top plate on the gate
XCIP14 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 14 of 100, 100 fF, top plate on the gate
XCIP15 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 15 of 100, 100 fF, top plate on the gate
XCIP16 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 16 of 100, 100 fF, top plate on the gate
XCIP17 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 17 of 100, 100 fF, top plate on the gate
XCIP18 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 18 of 100, 100 fF, top plate on the gate
XCIP19 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 19 of 100, 100 fF, top plate on the gate
XCIP20 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 20 of 100, 100 fF, top plate on the gate
XCIP21 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 21 of 100, 100 fF, top plate on the gate
XCIP22 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 22 of 100, 100 fF, top plate on the gate
XCIP23 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 23 of 100, 100 fF, top plate on the gate
XCIP24 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 24 of 100, 100 fF, top plate on the gate
XCIP25 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 25 of 100, 100 fF, top plate on the gate
XCIP26 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 26 of 100, 100 fF, top plate on the gate
XCIP27 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 27 of 100, 100 fF, top plate on the gate
XCIP28 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 28 of 100, 100 fF, top plate on the gate
XCIP29 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 29 of 100, 100 fF, top plate on the gate
XCIP30 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 30 of 100, 100 fF, top plate on the gate
XCIP31 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 31 of 100, 100 fF, top plate on the gate
XCIP32 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 32 of 100, 100 fF, top plate on the gate
XCIP33 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 33 of 100, 100 fF, top plate on the gate
XCIP34 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 34 of 100, 100 fF, top plate on the gate
XCIP35 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 35 of 100, 100 fF, top plate on the gate
XCIP36 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 36 of 100, 100 fF, top plate on the gate
XCIP37 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 37 of 100, 100 fF, top plate on the gate
XCIP38 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 38 of 100, 100 fF, top plate on the gate
XCIP39 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 39 of 100, 100 fF, top plate on the gate
XCIP40 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 40 of 100, 100 fF, top plate on the gate
XCIP41 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 41 of 100, 100 fF, top plate on the gate
XCIP42 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 42 of 100, 100 fF, top plate on the gate
XCIP43 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 43 of 100, 100 fF, top plate on the gate
XCIP44 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 44 of 100, 100 fF, top plate on the gate
XCIP45 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 45 of 100, 100 fF, top plate on the gate
XCIP46 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 46 of 100, 100 fF, top plate on the gate
XCIP47 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 47 of 100, 100 fF, top plate on the gate
XCIP48 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 48 of 100, 100 fF, top plate on the gate
XCIP49 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 49 of 100, 100 fF, top plate on the gate
XCIP50 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 50 of 100, 100 fF, top plate on the gate
XCIP51 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 51 of 100, 100 fF, top plate on the gate
XCIP52 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 52 of 100, 100 fF, top plate on the gate
XCIP53 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 53 of 100, 100 fF, top plate on the gate
XCIP54 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 54 of 100, 100 fF, top plate on the gate
XCIP55 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 55 of 100, 100 fF, top plate on the gate
XCIP56 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 56 of 100, 100 fF, top plate on the gate
XCIP57 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 57 of 100, 100 fF, top plate on the gate
XCIP58 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 58 of 100, 100 fF, top plate on the gate
XCIP59 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 59 of 100, 100 fF, top plate on the gate
XCIP60 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 60 of 100, 100 fF, top plate on the gate
XCIP61 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 61 of 100, 100 fF, top plate on the gate
XCIP62 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 62 of 100, 100 fF, top plate on the gate
XCIP63 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 63 of 100, 100 fF, top plate on the gate
XCIP64 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 64 of 100, 100 fF, top plate on the gate
XCIP65 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 65 of 100, 100 fF, top plate on the gate
XCIP66 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 66 of 100, 100 fF, top plate on the gate
XCIP67 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 67 of 100, 100 fF, top plate on the gate
XCIP68 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 68 of 100, 100 fF, top plate on the gate
XCIP69 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 69 of 100, 100 fF, top plate on the gate
XCIP70 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 70 of 100, 100 fF, top plate on the gate
XCIP71 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 71 of 100, 100 fF, top plate on the gate
XCIP72 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 72 of 100, 100 fF, top plate on the gate
XCIP73 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 73 of 100, 100 fF, top plate on the gate
XCIP74 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 74 of 100, 100 fF, top plate on the gate
XCIP75 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 75 of 100, 100 fF, top plate on the gate
XCIP76 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 76 of 100, 100 fF, top plate on the gate
XCIP77 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 77 of 100, 100 fF, top plate on the gate
XCIP78 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 78 of 100, 100 fF, top plate on the gate
XCIP79 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 79 of 100, 100 fF, top plate on the gate
XCIP80 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 80 of 100, 100 fF, top plate on the gate
XCIP81 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 81 of 100, 100 fF, top plate on the gate
XCIP82 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 82 of 100, 100 fF, top plate on the gate
XCIP83 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 83 of 100, 100 fF, top plate on the gate
XCIP84 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 84 of 100, 100 fF, top plate on the gate
XCIP85 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 85 of 100, 100 fF, top plate on the gate
XCIP86 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 86 of 100, 100 fF, top plate on the gate
XCIP87 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 87 of 100, 100 fF, top plate on the gate
XCIP88 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 88 of 100, 100 fF, top plate on the gate
XCIP89 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 89 of 100, 100 fF, top plate on the gate
XCIP90 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 90 of 100, 100 fF, top plate on the gate
XCIP91 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 91 of 100, 100 fF, top plate on the gate
XCIP92 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 92 of 100, 100 fF, top plate on the gate
XCIP93 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 93 of 100, 100 fF, top plate on the gate
XCIP94 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 94 of 100, 100 fF, top plate on the gate
XCIP95 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 95 of 100, 100 fF, top plate on the gate
XCIP96 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 96 of 100, 100 fF, top plate on the gate
XCIP97 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 97 of 100, 100 fF, top plate on the gate
XCIP98 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 98 of 100, 100 fF, top plate on the gate
XCIP99 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 99 of 100, 100 fF, top plate on the gate
XCIP100 gp inp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 100 of 100, 100 fF, top plate on the gate
* feedback capacitor gp
XCFP1 gp outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cf, one 100 fF unit, gain 100 set by unit count
* pseudo-resistor gp
XRP gp lsn line VSS hesmar_pseudo ; 8 switched lvt pfets, off junctions set f_low below 1 Hz with Cf at cap low
* gate wiring gp
CGP gp VSS 15f ; wire load 150 um across the Cin array
* input capacitor gn
XCIN1 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 1 of 100, 100 fF, top plate on the gate
XCIN2 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 2 of 100, 100 fF, top plate on the gate
XCIN3 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 3 of 100, 100 fF, top plate on the gate
XCIN4 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 4 of 100, 100 fF, top plate on the gate
XCIN5 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 5 of 100, 100 fF, top plate on the gate
XCIN6 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 6 of 100, 100 fF, top plate on the gate
XCIN7 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 7 of 100, 100 fF, top plate on the gate
XCIN8 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 8 of 100, 100 fF, top plate on the gate
XCIN9 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 9 of 100, 100 fF, top plate on the gate
XCIN10 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 10 of 100, 100 fF, top plate on the gate
XCIN11 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 11 of 100, 100 fF, top plate on the gate
XCIN12 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 12 of 100, 100 fF, top plate on the gate
XCIN13 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 13 of 100, 100 fF, top plate on the gate
XCIN14 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 14 of 100, 100 fF, top plate on the gate
XCIN15 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 15 of 100, 100 fF, top plate on the gate
XCIN16 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 16 of 100, 100 fF, top plate on the gate
XCIN17 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 17 of 100, 100 fF, top plate on the gate
XCIN18 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 18 of 100, 100 fF, top plate on the gate
XCIN19 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 19 of 100, 100 fF, top plate on the gate
XCIN20 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 20 of 100, 100 fF, top plate on the gate
XCIN21 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 21 of 100, 100 fF, top plate on the gate
XCIN22 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 22 of 100, 100 fF, top plate on the gate
XCIN23 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 23 of 100, 100 fF, top plate on the gate
XCIN24 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 24 of 100, 100 fF, top plate on the gate
XCIN25 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 25 of 100, 100 fF, top plate on the gate
XCIN26 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 26 of 100, 100 fF, top plate on the gate
XCIN27 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 27 of 100, 100 fF, top plate on the gate
XCIN28 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 28 of 100, 100 fF, top plate on the gate
XCIN29 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 29 of 100, 100 fF, top plate on the gate
XCIN30 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 30 of 100, 100 fF, top plate on the gate
XCIN31 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 31 of 100, 100 fF, top plate on the gate
XCIN32 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 32 of 100, 100 fF, top plate on the gate
XCIN33 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 33 of 100, 100 fF, top plate on the gate
XCIN34 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 34 of 100, 100 fF, top plate on the gate
XCIN35 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 35 of 100, 100 fF, top plate on the gate
XCIN36 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 36 of 100, 100 fF, top plate on the gate
XCIN37 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 37 of 100, 100 fF, top plate on the gate
XCIN38 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 38 of 100, 100 fF, top plate on the gate
XCIN39 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 39 of 100, 100 fF, top plate on the gate
XCIN40 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 40 of 100, 100 fF, top plate on the gate
XCIN41 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 41 of 100, 100 fF, top plate on the gate
XCIN42 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 42 of 100, 100 fF, top plate on the gate
XCIN43 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 43 of 100, 100 fF, top plate on the gate
XCIN44 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 44 of 100, 100 fF, top plate on the gate
XCIN45 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 45 of 100, 100 fF, top plate on the gate
XCIN46 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 46 of 100, 100 fF, top plate on the gate
XCIN47 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 47 of 100, 100 fF, top plate on the gate
XCIN48 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 48 of 100, 100 fF, top plate on the gate
XCIN49 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 49 of 100, 100 fF, top plate on the gate
XCIN50 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 50 of 100, 100 fF, top plate on the gate
XCIN51 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 51 of 100, 100 fF, top plate on the gate
XCIN52 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 52 of 100, 100 fF, top plate on the gate
XCIN53 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 53 of 100, 100 fF, top plate on the gate
XCIN54 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 54 of 100, 100 fF, top plate on the gate
XCIN55 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 55 of 100, 100 fF, top plate on the gate
XCIN56 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 56 of 100, 100 fF, top plate on the gate
XCIN57 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 57 of 100, 100 fF, top plate on the gate
XCIN58 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 58 of 100, 100 fF, top plate on the gate
XCIN59 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 59 of 100, 100 fF, top plate on the gate
XCIN60 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 60 of 100, 100 fF, top plate on the gate
XCIN61 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 61 of 100, 100 fF, top plate on the gate
XCIN62 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 62 of 100, 100 fF, top plate on the gate
XCIN63 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 63 of 100, 100 fF, top plate on the gate
XCIN64 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 64 of 100, 100 fF, top plate on the gate
XCIN65 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 65 of 100, 100 fF, top plate on the gate
XCIN66 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 66 of 100, 100 fF, top plate on the gate
XCIN67 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 67 of 100, 100 fF, top plate on the gate
XCIN68 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 68 of 100, 100 fF, top plate on the gate
XCIN69 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 69 of 100, 100 fF, top plate on the gate
XCIN70 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 70 of 100, 100 fF, top plate on the gate
XCIN71 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 71 of 100, 100 fF, top plate on the gate
XCIN72 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 72 of 100, 100 fF, top plate on the gate
XCIN73 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 73 of 100, 100 fF, top plate on the gate
XCIN74 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 74 of 100, 100 fF, top plate on the gate
XCIN75 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 75 of 100, 100 fF, top plate on the gate
XCIN76 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 76 of 100, 100 fF, top plate on the gate
XCIN77 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 77 of 100, 100 fF, top plate on the gate
XCIN78 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 78 of 100, 100 fF, top plate on the gate
XCIN79 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 79 of 100, 100 fF, top plate on the gate
XCIN80 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 80 of 100, 100 fF, top plate on the gate
XCIN81 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 81 of 100, 100 fF, top plate on the gate
XCIN82 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 82 of 100, 100 fF, top plate on the gate
XCIN83 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 83 of 100, 100 fF, top plate on the gate
XCIN84 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 84 of 100, 100 fF, top plate on the gate
XCIN85 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 85 of 100, 100 fF, top plate on the gate
XCIN86 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 86 of 100, 100 fF, top plate on the gate
XCIN87 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 87 of 100, 100 fF, top plate on the gate
XCIN88 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 88 of 100, 100 fF, top plate on the gate
XCIN89 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 89 of 100, 100 fF, top plate on the gate
XCIN90 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 90 of 100, 100 fF, top plate on the gate
XCIN91 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 91 of 100, 100 fF, top plate on the gate
XCIN92 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 92 of 100, 100 fF, top plate on the gate
XCIN93 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 93 of 100, 100 fF, top plate on the gate
XCIN94 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 94 of 100, 100 fF, top plate on the gate
XCIN95 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 95 of 100, 100 fF, top plate on the gate
XCIN96 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 96 of 100, 100 fF, top plate on the gate
XCIN97 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 97 of 100, 100 fF, top plate on the gate
XCIN98 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 98 of 100, 100 fF, top plate on the gate
XCIN99 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 99 of 100, 100 fF, top plate on the gate
XCIN100 gn inn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cin unit 100 of 100, 100 fF, top plate on the gate
* feedback capacitor gn
XCFN1 gn outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 ; Cf, one 100 fF unit, gain 100 set by unit count
* pseudo-resistor gn
XRN gn lsp line VSS hesmar_pseudo ; 8 switched lvt pfets, off junctions set f_low below 1 Hz with Cf at cap low
* gate wiring gn
CGN gn VSS 15f ; wire load 150 um across the Cin array
* chain gate line
XMLP line settle VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ; holds the chain gates at VDD while settle is low
XMLN line settle VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ; pulls the chain gates to VSS while settle is high
CLINE line VSS 20f ; wire load 200 um to both chains
CSETTLE settle VSS 10f ; wire load 100 um to the line driver and equalizers
* return equalizer
XMRQ lsp settle lsn VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ; ties both returns to one level while settling, so the release kick is the OTA offset only; about 100 ohm, far below the followers' 1/gm
* output equalizer
XMEQ outp settle outn VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ; shorts the outputs while settling, 2-5.5 kohm, so the follower loop gain stays far below 1
.ends
