* Dincap startup: reference current after a supply ramp, EN tied high

.include spice/dincap.spice

.param tramp=1u
.param tgrid={tramp*1.08/vdd}
.csparam tstop={tramp+6u}
.csparam tramp={tramp}
.csparam tmax={max(20n, tramp/1000)}

* dc value for the operating point, the ramp for the transient
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap

* every pin that sits high follows the ramp, code 4
REN vdd en 1k
RTRIM2 vdd trim2 1k
RTEST 0 test 1k
RCHG 0 chg 1k
RTRIM0 0 trim0 1k
RTRIM1 0 trim1 1k
RTIN 0 tin 50
RPAD atest 0 1meg
CPAD atest 0 2p

* Breakpoints every 100 ns from the 1.08 V crossing on, since a breakpoint caps
* the next steps. Before it the step follows the ramp (tmax), which keeps the
* 1 ms ramp short. The source drives only its own resistor.
VGRID grid 0 pwl(0 0 100n 0 r=0 td={tgrid})
RGRID grid 0 1k

* Working state of the reference, valid within about 0.1 V at every corner.
* With these nodes set the first Newton solve of the operating point converges
* on the working state, even with a dead start-up injector. Without them
* ngspice falls back to gmin stepping, which drops the nodeset and can land on
* the zero-current state. The transient starts at 0 V, where only one state
* exists.
.nodeset v(xdut.xcore.xref.vp)={vdd-0.52} v(xdut.xcore.xref.vn)=0.57 v(xdut.xcore.xref.su)=0
+ v(xdut.xcore.xref.sb)={vdd-0.09} v(xdut.xcore.xref.tcr)={vdd-0.24}
+ v(xdut.xcore.xref.vptr)={vdd-0.48} v(xdut.xcore.xref.vpfr)={vdd-0.62}

.options method=gear reltol=1e-4
.save v(vdd) v(xdut.xcore.xref.sb)
.control
set num_threads=1

* reference current at the full supply
op
let vrs_op_mv = (v(vdd) - v(xdut.xcore.xref.sb)) * 1e3
print vrs_op_mv
set vrs_op = "$&vrs_op_mv"

tran 2n $&tstop 0 $&tmax

* reference current through Rs, seen as the voltage across it
let vrs = v(vdd) - v(xdut.xcore.xref.sb)
let tend = tstop - 0.5u
meas tran vrs_final avg vrs from=$&tend to=$&tstop
let vrs_mv = vrs_final * 1e3
print vrs_mv

* a reference that never starts reads about 0 here
let current_ratio = vrs_mv / $vrs_op
print current_ratio

* last moment outside 5% of the final value, from the supply crossing 1.08 V
meas tran t108 when v(vdd)=1.08 rise=1
let outside = abs(vrs / vrs_final - 1) gt 0.05
let tlast = vecmax(time * outside)
let settle_us = abs((tlast gt t108) * (tlast - t108)) * 1e6
print settle_us
.endc

.end
