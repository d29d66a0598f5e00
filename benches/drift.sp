* Dincap drift: Ceff at 50 MHz at the run's point over that of the same die at 27 C and 1.2 V, trim code 4

.include spice/dincap.spice
.include benches/pins.inc

VDD vdd 0 dc {vdd} ac 1
xdut vdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

* Thermometer: 1 kohm at 27 C with a first-order coefficient of 0.01/K and no other
* temperature term, so the current from 1 V tells the temperature each run is at.
VTHERM therm 0 1
RTHERM therm 0 1k tc1=0.01

.control
set num_threads=1

* vectors of the const plot, so they outlive each analysis
let point_vdd_v = 0
let point_temp_c = 0
let point_ceff50_pf = 0
let reference_vdd_v = 0
let reference_temp_c = 0
let reference_ceff50_pf = 0

* at the run's point
op
let point_vdd_v = v(vdd)
let point_temp_c = 27 + (1 / (-i(vtherm)) / 1e3 - 1) / 0.01
ac lin 1 50meg 50meg
let point_ceff50_pf = real(imag(-i(VDD))) / (2*pi*50e6) * 1e12

* the same die at 27 C and 1.2 V. The temperature is set after reset, since reset
* restores the header's own.
alterparam vdd=1.2
reset
option temp=27
op
let reference_vdd_v = v(vdd)
let reference_temp_c = 27 + (1 / (-i(vtherm)) / 1e3 - 1) / 0.01
ac lin 1 50meg 50meg
let reference_ceff50_pf = real(imag(-i(VDD))) / (2*pi*50e6) * 1e12

let drift_ratio = point_ceff50_pf / reference_ceff50_pf
print point_vdd_v point_temp_c reference_vdd_v reference_temp_c
print point_ceff50_pf reference_ceff50_pf drift_ratio
rusage time
.endc

.end
