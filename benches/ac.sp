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

* coarse impedance peaks, to place the fine sweeps
let za = mag(v(porta))
let zb = mag(v(portb))
let fa_peak = real(vecmax(frequency * (za ge vecmax(za))))
let fb_peak = real(vecmax(frequency * (zb ge vecmax(zb))))
let fa_low = fa_peak / 1.05
let fa_high = fa_peak * 1.05
let fb_low = fb_peak / 1.05
let fb_high = fb_peak * 1.05

* CL branch current at 50 MHz, per volt on the port
let y_cl = (v(pvdd) - v(xdut.xcl.1)) / 0.055 / v(porta)
let ycl_mag = mag(y_cl) * 1e3
meas ac y_cl_ms find ycl_mag at=50meg

* fine sweeps over each peak, 25 kHz steps near 60 MHz, since the bare network's resonance (1.2 MHz
* wide at 61 MHz) is narrower than one step of the log sweep, which reads it 40% low
set plot_coarse = $curplot
set fb_low = $&fb_low
set fb_high = $&fb_high
ac lin 301 $&fa_low $&fa_high
let za_fine = mag(v(porta))
let za_peak = vecmax(za_fine)
let fa_peak_mhz = real(vecmax(frequency * (za_fine ge za_peak))) / 1e6
set plot_a = $curplot
ac lin 301 $fb_low $fb_high
let zb_fine = mag(v(portb))
let zb_peak = vecmax(zb_fine)
let fb_peak_mhz = real(vecmax(frequency * (zb_fine ge zb_peak))) / 1e6
let za_peak = {$plot_a}.za_peak
let fa_peak_mhz = {$plot_a}.fa_peak_mhz
let z_peak_ratio = za_peak / zb_peak
print za_peak zb_peak fa_peak_mhz fb_peak_mhz z_peak_ratio

* passive part: the same port with EN low, held again at the corner supply
alter ven dc = 0
alter vsa dc = $&vset
op
let vsource_off = vset + vset - v(porta)
alter vsa dc = $&vsource_off
op
ac lin 1 50meg 50meg
let ceff50_off_pf = imag(i(vim) / v(porta)) / (2*pi*50e6) * 1e12
let ceff50_active_pf = {$plot_coarse}.ceff50_pf - ceff50_off_pf
print ceff50_off_pf ceff50_active_pf
.endc

.end
