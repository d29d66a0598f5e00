* Dincap comparison: the bench network with the macro, with 338 kit decap cells, and bare

.include spice/dincap.spice
.include benches/pins.inc

* 338 sg13g2_decap_8, 12 pF, as 2 x 13 x 13 repeated instances
.subckt kit_decap_13 VDD VSS
x1 VDD VSS sg13g2_decap_8
x2 VDD VSS sg13g2_decap_8
x3 VDD VSS sg13g2_decap_8
x4 VDD VSS sg13g2_decap_8
x5 VDD VSS sg13g2_decap_8
x6 VDD VSS sg13g2_decap_8
x7 VDD VSS sg13g2_decap_8
x8 VDD VSS sg13g2_decap_8
x9 VDD VSS sg13g2_decap_8
x10 VDD VSS sg13g2_decap_8
x11 VDD VSS sg13g2_decap_8
x12 VDD VSS sg13g2_decap_8
x13 VDD VSS sg13g2_decap_8
.ends

.subckt kit_decap_169 VDD VSS
x1 VDD VSS kit_decap_13
x2 VDD VSS kit_decap_13
x3 VDD VSS kit_decap_13
x4 VDD VSS kit_decap_13
x5 VDD VSS kit_decap_13
x6 VDD VSS kit_decap_13
x7 VDD VSS kit_decap_13
x8 VDD VSS kit_decap_13
x9 VDD VSS kit_decap_13
x10 VDD VSS kit_decap_13
x11 VDD VSS kit_decap_13
x12 VDD VSS kit_decap_13
x13 VDD VSS kit_decap_13
.ends

* with the macro, enabled at trim code 4
VSMACRO supply_passively_macro 0 {vdd}
RSMACRO supply_passively_macro mid_macro 5
LSMACRO mid_macro port_macro 680n
C0MACRO port_macro 0 10p
IACMACRO 0 port_macro dc 0 ac 1
VIMMACRO port_macro vdd_macro 0
xon vdd_macro 0 en test chg trim0 trim1 trim2 tin atest dincap
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

* with the macro disabled: its passive part alone
VSPASSIVE supply_passive 0 {vdd}
RSPASSIVE supply_passive mid_passive 5
LSPASSIVE mid_passive port_passive 680n
C0PASSIVE port_passive 0 10p
IACPASSIVE 0 port_passive dc 0 ac 1
VIMPASSIVE port_passive vdd_passive 0
xoff vdd_passive 0 enoff test chg trim0 trim1 trim2 tin atestoff dincap
RENOFF enoff 0 1k
RPADOFF atestoff 0 1meg
CPADOFF atestoff 0 2p

* with the kit decap cells
VSKIT supply_kit 0 {vdd}
RSKIT supply_kit mid_kit 5
LSKIT mid_kit port_kit 680n
C0KIT port_kit 0 10p
IACKIT 0 port_kit dc 0 ac 1
xkit1 port_kit 0 kit_decap_169
xkit2 port_kit 0 kit_decap_169

* bare
VSBARE supply_bare 0 {vdd}
RSBARE supply_bare mid_bare 5
LSBARE mid_bare port_bare 680n
C0BARE port_bare 0 10p
IACBARE 0 port_bare dc 0 ac 1

.csparam vset = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold each port, not its source, at the corner supply
op
let source_macro = vset + vset - v(port_macro)
let source_passive = vset + vset - v(port_passive)
let source_kit = vset + vset - v(port_kit)
alter vsmacro dc = $&source_macro
alter vspassive dc = $&source_passive
alter vskit dc = $&source_kit

* whole range: Ceff with EN high and low, and |Z| of each network
ac dec 200 1meg 1g
let f = real(frequency)
let ceff_on_pf = imag(i(vimmacro) / v(port_macro)) / (2*pi*f) * 1e12
let ceff_off_pf = imag(i(vimpassive) / v(port_passive)) / (2*pi*f) * 1e12
let z_macro = mag(v(port_macro))
let z_passive = mag(v(port_passive))
let z_kit = mag(v(port_kit))
let z_bare = mag(v(port_bare))
wrdata compare_log.dat ceff_on_pf ceff_off_pf z_macro z_passive z_kit z_bare
meas ac ceff50_on_pf find ceff_on_pf at=50meg
meas ac ceff50_off_pf find ceff_off_pf at=50meg

* Each peak is read again on a 5 kHz linear grid over two log steps either side of the largest
* log point, because the bare network's peak is narrower than one log step (1.2 MHz near 61 MHz).
let f_macro = vecmax(f * (z_macro ge vecmax(z_macro)))
let f_passive = vecmax(f * (z_passive ge vecmax(z_passive)))
let f_kit = vecmax(f * (z_kit ge vecmax(z_kit)))
let f_bare = vecmax(f * (z_bare ge vecmax(z_bare)))
let span = 10^(2/200)
let start = f_macro / span
let stop = f_macro * span
let points = ceil((stop - start) / 5e3) + 1
set macro_sweep = "$&points $&start $&stop"
let start = f_passive / span
let stop = f_passive * span
let points = ceil((stop - start) / 5e3) + 1
set passive_sweep = "$&points $&start $&stop"
let start = f_kit / span
let stop = f_kit * span
let points = ceil((stop - start) / 5e3) + 1
set kit_sweep = "$&points $&start $&stop"
let start = f_bare / span
let stop = f_bare * span
let points = ceil((stop - start) / 5e3) + 1
set bare_sweep = "$&points $&start $&stop"

ac lin $macro_sweep
let z_macro = mag(v(port_macro))
wrdata compare_fine_macro.dat z_macro
meas ac z_peak_macro_ohm max z_macro
set peak_macro = "$&z_peak_macro_ohm"

ac lin $passive_sweep
let z_passive = mag(v(port_passive))
wrdata compare_fine_passive.dat z_passive
meas ac z_peak_passive_ohm max z_passive
set peak_passive = "$&z_peak_passive_ohm"

ac lin $kit_sweep
let z_kit = mag(v(port_kit))
wrdata compare_fine_kit.dat z_kit
meas ac z_peak_kit_ohm max z_kit
set peak_kit = "$&z_peak_kit_ohm"

ac lin $bare_sweep
let z_bare = mag(v(port_bare))
wrdata compare_fine_bare.dat z_bare
meas ac z_peak_bare_ohm max z_bare
set peak_bare = "$&z_peak_bare_ohm"

* peaks against the bare network's
let z_ratio_macro = $peak_macro / $peak_bare
let z_ratio_passive = $peak_passive / $peak_bare
let z_ratio_kit = $peak_kit / $peak_bare
print z_ratio_macro z_ratio_passive z_ratio_kit
.endc

.end
