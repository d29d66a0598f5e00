* Dincap input: coupling network onto the biased gain stage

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
ac dec 40 10k 1g
let h = mag(v(xdut.inp) - v(xdut.inn))
meas ac h_in find h at=50meg
meas ac corner_hz when h=h_in*0.7071 rise=1
let corner_mhz = corner_hz / 1e6
print corner_mhz
rusage time
.endc

.end
