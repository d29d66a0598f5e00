* Dincap ac: port admittance and bench-network impedance, trim code 4

.include spice/dincap.spice
.include benches/pins.inc

* supply network with the macro
VSA supa 0 {vdd}
RSA supa na 5
LSA na porta 680n
C0A porta 0 10p
IACA 0 porta dc 0 ac 1
VIM porta pvdd 0
xdut pvdd 0 en test chg trim0 trim1 trim2 tin atest dincap

* the same network without it
VSB supb 0 {vdd}
RSB supb nb 5
LSB nb portb 680n
C0B portb 0 10p
IACB 0 portb dc 0 ac 1

* control pins
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

.csparam vset = {vdd}

.control
set num_threads=1

* hold the port, not the source, at the corner supply
op
let vsource = vset + vset - v(porta)
alter vsa dc = $&vsource
op
let vport = v(porta)
print vport
ac dec 50 1meg 1g

* macro admittance
let y = i(vim) / v(porta)
let w = 2*pi*frequency
let ceff = imag(y) / w * 1e12
let gport = real(y) * 1e3
meas ac ceff_min_pf min ceff from=4.999meg to=100.001meg
meas ac g_min_ms min gport from=1meg to=1g
meas ac ceff_1g_pf find ceff at=1g
meas ac ceff50_pf find ceff at=50meg
let f_gmin_mhz = real(vecmax(frequency * (gport le vecmin(gport) + 1e-9))) / 1e6
print f_gmin_mhz

* lag of the loop gain G at 50 MHz, where OUT = -G (VDD - VSS)
let gloop = -v(xdut.out) / v(pvdd)
let glag = -180 / pi * cph(gloop)
meas ac g_lag50_deg find glag at=50meg

* impedance peak, with and without the macro
let za = mag(v(porta))
let zb = mag(v(portb))
meas ac za_peak max za
meas ac zb_peak max zb
let z_peak_ratio = za_peak / zb_peak
print z_peak_ratio

* CL branch current at 50 MHz, per volt on the port
let y_cl = (v(pvdd) - v(xdut.xcl.1)) / 0.055 / v(porta)
let ycl_mag = mag(y_cl) * 1e3
meas ac y_cl_ms find ycl_mag at=50meg
.endc

.end
