* Dincap idd: supply current enabled, then disabled

.include spice/dincap.spice
.include benches/pins.inc

VDD vdd 0 {vdd}
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 pwl(0 0 100n 0 100.1n {vdd} 3u {vdd} 3.0001u 0)
REN enx en 1k
VCHG chgx 0 pwl(0 0 100n 0 100.1n {vdd} 260n {vdd} 260.1n 0)
RCHG chgx chg 1k

.options method=gear reltol=1e-4
.save i(VDD)
.control
set num_threads=1
tran 2n 7u 0 20n
meas tran idd_on avg i(VDD) from=2u to=3u
meas tran idd_off avg i(VDD) from=6u to=7u
let idd_on_ma = -idd_on * 1e3
let idd_off_ua = -idd_off * 1e6
print idd_on_ma idd_off_ua
.endc

.end
