* Dincap codes: effective capacitance at 50 MHz for each trim code

.include spice/dincap.spice
.include benches/pins.inc

VDD vdd 0 dc {vdd} ac 1
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

.control
set num_threads=1
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 1 50meg 50meg
  let ceff50_code$c = imag(-i(VDD)) / (2*pi*50e6) * 1e12
  print ceff50_code$c
end
rusage time
.endc

.end
