* Dincap decap: the port decap cell alone, its capacitance and gate leakage

VP port 0 dc {vdd} ac 1 pwl(0 0 100n {vdd})
xdut port 0 dincap_decap

* Magic's extraction for this kit draws no well junction, so the junction of the drawn well
* (24.02 x 23.23 um) is added here. The kit's nearest model is the isolation well's diode to the
* substrate. It must follow the well when the layout changes.
xwell port 0 ddnwpsub w=24.02u l=23.23u

.options method=gear reltol=1e-4
.save i(VP)
.control
set num_threads=1

* capacitance from the admittance
ac dec 20 10meg 2g
let y = -i(vp)
let cmos = imag(y) / (2 * pi * real(frequency)) * 1e12
meas ac cmos_pf find cmos at=50meg
meas ac cmos_1g_pf find cmos at=1g

* gate leakage, 2 us after a ramp from zero
tran 10n 3u uic
meas tran vp_current avg i(vp) from=2u to=3u
let leak_ua = -vp_current * 1e6
print leak_ua
.endc

.end
