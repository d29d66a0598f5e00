* Dincap margin: saturation margins of the signal path at trim codes 0, 4 and 7

.include spice/dincap.spice
.include benches/pins.inc

VDD vdd 0 {vdd}
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

.control
set num_threads=1
let worst = vector(6) + 1e3
foreach c 0 4 7
  alterparam code=$c
  reset
  op
  let tail = v(vdd) - v(xdut.xcore.xgain.ts) - @n.xdut.xcore.xgain.xmt.nsg13_lv_pmos[vdss]
  let pair = v(xdut.xcore.xgain.ts) - v(xdut.xcore.xgain.d1) - @n.xdut.xcore.xgain.xm1.nsg13_lv_pmos[vdss]
  let ceiling = v(xdut.xcore.xgain.d1) - v(xdut.xcore.o1) - @n.xdut.xcore.xgain.xmc1.nsg13_lv_pmos[vdss]
  let bleed = v(xdut.xcore.xgain.d1) - @n.xdut.xcore.xgain.xmb1.nsg13_lv_nmos[vdss]
  let isrc = v(vdd) - v(xdut.out) - @n.xdut.xcore.xfollower.xms.nsg13_lv_pmos[vdss]
  let floor = v(xdut.xcore.o1)
  let now = vector(6)
  let now[0] = tail
  let now[1] = pair
  let now[2] = ceiling
  let now[3] = bleed
  let now[4] = isrc
  let now[5] = floor
  let worst = (now lt worst) * now + (now ge worst) * worst
end
let tail_mv = worst[0] * 1e3
let pair_mv = worst[1] * 1e3
let o1_ceiling_mv = worst[2] * 1e3
let bleed_mv = worst[3] * 1e3
let isrc_mv = worst[4] * 1e3
let o1_floor_mv = worst[5] * 1e3
print tail_mv pair_mv o1_ceiling_mv o1_floor_mv bleed_mv isrc_mv
rusage time
.endc

.end
