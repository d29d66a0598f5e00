* Dincap startup: reference current after a supply ramp, EN tied high

.include spice/dincap.spice

.param tramp=1u
.csparam tstop={tramp+6u}
.csparam tramp={tramp}
VDD vdd 0 pwl(0 0 {tramp} {vdd})
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap

* every pin that sits high follows the ramp, code 4
REN vdd en 1k
RTRIM2 vdd trim2 1k
RTIN vdd tin 50
RTEST 0 test 1k
RCHG 0 chg 1k
RTRIM0 0 trim0 1k
RTRIM1 0 trim1 1k
RPAD atest 0 1meg
CPAD atest 0 2p

.options method=gear reltol=1e-4
.save v(vdd) v(xdut.xcore.xref.sb)
.control
set num_threads=1
tran 2n $&tstop 0 20n

* reference current through Rs, seen as the voltage across it
let vrs = v(vdd) - v(xdut.xcore.xref.sb)
let tend = tstop - 0.5u
meas tran vrs_final avg vrs from=$&tend to=$&tstop
let vrs_mv = vrs_final * 1e3
print vrs_mv

* last moment outside 5% of the final value, from the supply crossing 1.08 V
meas tran t108 when v(vdd)=1.08 rise=1
let outside = abs(vrs / vrs_final - 1) gt 0.05
let tlast = vecmax(time * outside)
let settle_us = abs((tlast gt t108) * (tlast - t108)) * 1e6
print settle_us
.endc

.end
