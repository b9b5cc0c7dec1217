* Hesmar model fit: transistor runs that set the channel model
.include ../spice/hesmar_channel.spice
.include fixture.spice
.param electrode_offset=0.3 ac_p=0.5 ac_n=-0.5 sine_peak=60m sine_hz=100
.param vdd=1.8

* supplies and settle, probes on their own supply
Vsupply supply 0 {vdd}
Vprobe_supply probe_vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vsettle settle_drive 0 0

* channel
xdut inp inn outp outn vcm settle VDD 0 hesmar_channel

* probe copy of the input network
* Returns follow the channel, outputs are held, and the gate takes a 1 A AC
* current, so the branch currents give Cin and Cf and 1 / v(probe_gp) the gate
* admittance.
xprobe_input probe_inp probe_inn probe_gp probe_gn probe_outp probe_outn probe_lsp probe_lsn settle probe_vdd 0 hesmar_input
Vprobe_inp probe_inp 0 {vdd/2}
Vprobe_inn probe_inn 0 {vdd/2}
Vprobe_outp probe_outp 0 {vdd/2}
Vprobe_outn probe_outn 0 {vdd/2}
Eprobe_lsp probe_lsp 0 xdut.lsp 0 1
Eprobe_lsn probe_lsn 0 xdut.lsn 0 1
Iprobe 0 probe_gp dc 0 ac 0

* probe copy of the OTA for c_iss, gates in antiphase
xprobe_ota ota_gp ota_gn ota_outp ota_outn ota_lsp ota_lsn ota_cmfb ota_ib probe_vdd 0 hesmar_ota
Eota_gp ota_gp_dc 0 xdut.gp 0 1
Vota_gp ota_gp_dc ota_gp dc 0 ac 0
Eota_gn ota_gn_dc 0 xdut.gn 0 1
Vota_gn ota_gn_dc ota_gn dc 0 ac 0
Eota_outp ota_outp 0 outp 0 1
Eota_outn ota_outn 0 outn 0 1
Eota_cmfb ota_cmfb 0 xdut.cmfb 0 1
Eota_ib ota_ib 0 xdut.ib_ota 0 1

* temperature as a voltage
Btemperature temperature 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let temp_c = v(temperature)
let v_return = (v(xdut.lsp) + v(xdut.lsn)) / 2
let v_out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let v_out = (v(outp) + v(outn)) / 2
let idd = -i(vsupply)
echo "temp_c = $&temp_c" > op.txt
echo "v_return = $&v_return" >> op.txt
echo "v_out = $&v_out" >> op.txt
echo "v_out_cm = $&v_out_cm" >> op.txt
echo "idd = $&idd" >> op.txt

* input noise, Vsigp alone
alter @Vsigp[acmag] = 1
alter @Vsign[acmag] = 0
noise v(outp, outn) Vsigp dec 20 1 200
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise

* gain and OTA gain in the loop
setplot op1
alter @Vsigp[acmag] = 0.5
alter @Vsign[acmag] = -0.5
save outp outn sp sn xdut.gp xdut.gn probe_gp vprobe_inp#branch vprobe_outn#branch vota_gp#branch xdut.lsn
ac dec 20 10u 100k
let gain = (v(outp) - v(outn)) / (v(sp) - v(sn))
let ota_gain = (v(outp) - v(outn)) / (v(xdut.gp) - v(xdut.gn))
let follower = v(xdut.lsn) / v(outn)
wrdata ac.txt gain ota_gain follower

* gate admittance, Cin and Cf
setplot op1
alter @Vsigp[acmag] = 0
alter @Vsign[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 20 1 200
let g_gate = real(1 / v(probe_gp))
let cin_f = abs(imag(vprobe_inp#branch / v(probe_gp))) / (2 * pi * frequency)
let cf_f = abs(imag(vprobe_outn#branch / v(probe_gp))) / (2 * pi * frequency)
wrdata gate.txt g_gate cin_f cf_f

* OTA input capacitance
setplot op1
alter @Iprobe[acmag] = 0
alter @Vota_gp[acmag] = 1
alter @Vota_gn[acmag] = -1
ac lin 1 10 10
let cg = abs(imag(i(vota_gp))) / (2 * pi * frequency)
echo "cg = $&cg" > ota.txt

* output and return swing, 60 mV sine at 100 Hz
setplot op1
save outp outn xdut.lsp xdut.lsn
tran 10u 25m 0 10u
wrdata swing.txt v(outp) v(outn) v(xdut.lsp) v(xdut.lsn)
.endc
