* Dincap reading: in-use gain against the test-mode gain at each trim code

.include spice/dincap.spice

.param code=0 testmode=0

VDD vdd 0 dc {vdd} ac {1-testmode}
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k
VTEST testx 0 {vdd*testmode}
RTEST testx test 1k
VT0 trim0x 0 {vdd*(code-2*floor(code/2))}
RT0 trim0x trim0 1k
VT1 trim1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
RT1 trim1x trim1 1k
VT2 trim2x 0 {vdd*floor(code/4)}
RT2 trim2x trim2 1k
VTIN tinx 0 dc 0 ac {testmode}
RTIN tinx tin 50
RPAD atest 0 1meg
CPAD atest 0 2p

.control
set num_threads=1
let use_gain = vector(8)
let test_gain = vector(8)
let ratio_low = vector(8)
let ratio_high = vector(8)
foreach c 0 1 2 3 4 5 6 7

  * in use, the tone on the port
  alterparam code=$c
  alterparam testmode=0
  reset
  ac lin 1 10meg 10meg
  let use_gain[$c] = -real(v(xdut.out) / v(vdd))

  * test mode, the tone on TIN and a quiet port. Over a test gain below 0.5 the ratio reads 0
  * for the lower row and 1000 for the upper one, so a dead amplifier fails both rather than
  * reading two small gains alike.
  alterparam testmode=1
  reset
  ac lin 1 10meg 10meg
  let test_gain[$c] = real(v(atest) / v(tin))
  let live = abs(test_gain[$c]) gt 0.5
  let ratio_low[$c] = use_gain[$c] / abs(test_gain[$c]) * live
  let ratio_high[$c] = ratio_low[$c] + 1000 * (1 - live)
end

let use_gain_0 = use_gain[0]
let use_gain_4 = use_gain[4]
let use_gain_7 = use_gain[7]
let test_gain_0 = test_gain[0]
let test_gain_1 = test_gain[1]
let test_gain_3 = test_gain[3]
let test_gain_4 = test_gain[4]
let test_gain_6 = test_gain[6]
let test_gain_7 = test_gain[7]
let reading_ratio_min = vecmin(ratio_low)
let reading_ratio_max = vecmax(ratio_high)
let trim_span = abs(test_gain[6]) / abs(test_gain[1])
print use_gain test_gain ratio_low
print use_gain_0 use_gain_4 use_gain_7 test_gain_0 test_gain_1 test_gain_3 test_gain_4 test_gain_6 test_gain_7
print reading_ratio_min reading_ratio_max trim_span
rusage time
.endc

.end
