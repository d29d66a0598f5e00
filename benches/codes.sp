* Dincap codes: effective capacitance at 50 MHz for each trim code

.include spice/dincap.spice

.param code=4
VDD vdd 0 dc {vdd} ac 1
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 {vdd}
REN enx en 1k
VTEST testx 0 0
RTEST testx test 1k
VCHG chgx 0 0
RCHG chgx chg 1k
VT0 trim0x 0 {vdd*(code-2*floor(code/2))}
RT0 trim0x trim0 1k
VT1 trim1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
RT1 trim1x trim1 1k
VT2 trim2x 0 {vdd*floor(code/4)}
RT2 trim2x trim2 1k
VTIN tinx 0 {vdd}
RTIN tinx tin 50
RPAD atest 0 1meg
CPAD atest 0 2p

.control
set num_threads=1
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 1 50meg 50meg
  let ceff50_code$c = imag(-i(VDD)) / (2*pi*50e6) * 1e12
  print ceff50_code$c
end
.endc

.end
