* Dincap idd: supply current enabled at code 4, then disabled at codes 4 and 7

.include spice/dincap.spice

VDD vdd 0 {vdd}
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 pwl(0 0 100n 0 100.1n {vdd} 3u {vdd} 3.0001u 0)
REN enx en 1k
VCHG chgx 0 pwl(0 0 100n 0 100.1n {vdd} 260n {vdd} 260.1n 0)
RCHG chgx chg 1k

* code 4, moved to 7 at 7 us while disabled, as a TRIM load would
VT0 trim0x 0 pwl(0 0 7u 0 7.01u {vdd})
RT0 trim0x trim0 1k
VT1 trim1x 0 pwl(0 0 7u 0 7.01u {vdd})
RT1 trim1x trim1 1k
VT2 trim2x 0 {vdd}
RT2 trim2x trim2 1k

* test mode off, tone input idle at VSS, pad load on ATEST
VTEST testx 0 0
RTEST testx test 1k
VTIN tinx 0 0
RTIN tinx tin 50
RPAD atest 0 1meg
CPAD atest 0 2p

.options method=gear reltol=1e-4
.save i(VDD)
.control
set num_threads=1
tran 2n 11u 0 20n

* each window starts 3 us after the last change
meas tran idd_on avg i(VDD) from=2u to=3u
meas tran idd_off4 avg i(VDD) from=6u to=7u
meas tran idd_off7 avg i(VDD) from=10u to=11u
let idd_on_ma = -idd_on * 1e3
let idd_off4_ua = -idd_off4 * 1e6
let idd_off7_ua = -idd_off7 * 1e6
let idd_off_ua = idd_off4_ua + (idd_off7_ua - idd_off4_ua) * (idd_off7_ua gt idd_off4_ua)
print idd_on_ma idd_off4_ua idd_off7_ua idd_off_ua
.endc

.end
