* Dincap compression: Ceff from the fundamental of a 30 mV and a 1 mV droop, against small-signal Ceff, trim code 4

.include spice/dincap.spice
.include benches/pins.inc

* The port is driven through 1 ohm. The tone's amplitude (mV) and frequency (MHz) come from
* two control nodes, so one circuit serves every run. The amplitude rises over the first four
* periods on a raised cosine, because a sine switched on at full amplitude leaves the coupling
* networks an offset that takes microseconds to decay.
VDC source_dc 0 {vdd} ac 1
BTONE source source_dc v = 1e-3*v(amplitude_mv)*0.5*(1 - cos(pi*min(1e6*v(frequency_mhz)*time/4, 1)))*sin(2*pi*1e6*v(frequency_mhz)*time)
RSOURCE source port 1
VSENSE port pvdd 0
xdut pvdd 0 en test chg trim0 trim1 trim2 tin atest dincap
VAMPLITUDE amplitude_mv 0 0
VFREQUENCY frequency_mhz 0 20

* control pins
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

.csparam vset = {vdd}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save port vsense#branch

* hold the port, not the source, at the corner supply
op
let vsource = vset + vset - v(port)
alter vdc dc = $&vsource
op
let vport = v(port)
print vport

* small-signal Ceff at the same operating point
ac lin 4 20meg 50meg
let hz = real(frequency)
let ceff = real(imag(i(vsense)/v(port))/(2*pi*frequency))
wrdata small_signal.txt hz ceff

* 30 mV and 1 mV tones at 20 and 50 MHz, 10 periods each at 200 steps a period. The post script
* reads the last 4 periods, as RAMP_PERIODS, SETTLE_PERIODS and WINDOW_PERIODS there say.
foreach millivolts 30 1
  foreach megahertz 20 50
    alter vfrequency dc = $megahertz
    alter vamplitude dc = $millivolts
    let max_step = 1e-6/$megahertz/200
    let stop_time = 10e-6/$megahertz
    tran $&max_step $&stop_time 0 $&max_step
    wrdata tone_{$megahertz}mhz_{$millivolts}mv.txt v(port) i(vsense)
  end
end
.endc

.end
