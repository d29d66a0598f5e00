* Dincap plot deck: port admittance and bench-network impedance against frequency, trim code 4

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

* enabled, not charging
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

.csparam vset = {vdd}

.control
set wr_singlescale
set wr_vecnames

* port held at the corner supply, as in the ac testbench
op
let vsource = vset + vset - v(porta)
alter vsa dc = $&vsource
ac dec 50 1meg 1g

let y = i(vim) / v(porta)
let ceff_pf = imag(y) / (2*pi*real(frequency)) * 1e12
let g_ms = real(y) * 1e3
let za_ohm = mag(v(porta))
let zb_ohm = mag(v(portb))
meas ac ceff_min_pf min ceff_pf from=4.999meg to=100.001meg
meas ac g_min_ms min g_ms from=1meg to=1g
wrdata ac.dat ceff_pf g_ms za_ohm zb_ohm
.endc

.end
