Dincap effective capacitance after enable

.include spice/dincap.spice

* KLU in place of the default sparse solver. With two macros and the logic in one matrix, a small
* change of the bias network once made each Newton iteration 2.2 times as costly at slow, with the
* same time points and the same readings.
.options klu

* Two copies of the macro, one with a 10 mV, 50 MHz tone on its supply and one
* without. We take the tone response as their difference, since the bias and
* CHG currents at enable are far larger than the 40 uA tone current.
Vtone source_tone 0 dc {vdd} sin({vdd} 10m 50meg)
Rtone source_tone port_tone 1
Vsense_tone port_tone vdd_tone 0
Vquiet source_quiet 0 {vdd}
Rquiet source_quiet port_quiet 1
Vsense_quiet port_quiet vdd_quiet 0

* Control logic in kit cells on its own supply, one logic for both copies. The 100 MHz clock
* runs for 65 cycles from 0.3 us, through 50 ohm. Reset is released at 0.345 us and en_req rises
* at 0.566 us, so EN rises on the third edge at 0.59 us, CHG falls 160 ns and READY rises 320 ns
* later. The clock then stays low, because every cycle of the transistor netlist costs about a
* second of CPU.
.include $ROOT/build/ctrl/dincap_ctrl.spice
Vclean clean 0 {vdd}
Vlow low 0 0
Vclock clock_source 0 pulse(0 {vdd} 0.29995u 100p 100p 4.9n 10n 65)
Rclock clock_source clock 50
Vreset reset_source 0 pwl(0 0 0.345u 0 0.3451u {vdd})
Rreset reset_source reset_n 1k
Venable enable_source 0 pwl(0 0 0.566u 0 0.5661u {vdd})
Renable enable_source enable_request 1k
xctrl clock reset_n enable_request low low low clean en test chg trim0 trim1 trim2 ready clean 0 dincap_ctrl

* TIN and pad
Rtin_tone low tin_tone 1k
Catest_tone atest_tone 0 2p
Ratest_tone atest_tone 0 1meg
Rtin_quiet low tin_quiet 1k
Catest_quiet atest_quiet 0 2p
Ratest_quiet atest_quiet 0 1meg

xdut_tone vdd_tone 0 en test chg trim0 trim1 trim2 tin_tone atest_tone dincap
xdut_quiet vdd_quiet 0 en test chg trim0 trim1 trim2 tin_quiet atest_quiet dincap

* The run starts from the standby operating point, so 0.6 us of standby is enough. Every time
* sits 220 windows earlier than with 5 us of standby, so EN keeps its place in a 20 ns window.
.tran 0.1n 2.1u 0 1n

.control
save port_tone port_quiet en chg trim0 trim1 trim2 clean vsense_tone#branch vsense_quiet#branch
run
let half = 0.5*v(clean)[0]
meas tran t_enable when v(en)=$&half rise=1
set enable_time = "$&t_enable"
meas tran t_charge_end when v(chg)=$&half fall=1
set charge_end = "$&t_charge_end"

* Ceff of each 20 ns tone cycle (200 steps), quadrature part of I/V
linearize v(port_tone) v(port_quiet) i(vsense_tone) i(vsense_quiet)
let omega = 2*pi*50e6
let per_cycle = 200
let windows = floor(length(time)/per_cycle)
let cos_tone = cos(omega*time)
let sin_tone = sin(omega*time)
let v_tone = v(port_tone) - v(port_quiet)
let i_tone = i(vsense_tone) - i(vsense_quiet)
let v_cos = v_tone*cos_tone
let v_sin = v_tone*sin_tone
let i_cos = i_tone*cos_tone
let i_sin = i_tone*sin_tone
let ceff = vector(windows)
let centre = vector(windows)
let k = 0
while k < windows
  let first = k*per_cycle
  let last = first + per_cycle - 1
  let vc = mean(v_cos[first,last])
  let vs = mean(v_sin[first,last])
  let ic = mean(i_cos[first,last])
  let is = mean(i_sin[first,last])
  let ceff[k] = (ic*vs - is*vc)/(vc*vc + vs*vs)/omega
  let centre[k] = 0.5*(time[first] + time[last])
  let k = k + 1
end

* final value over the last 200 ns
let ceff_final = mean(ceff[windows-10,windows-1])

* first window after which every window stays above 80 %
let edge = $enable_time
let start = floor(edge/(per_cycle*(time[1]-time[0])))
let settled = start
let k = start
while k < windows
  if ceff[k] < 0.8*ceff_final
    let settled = k + 1
  end
  let k = k + 1
end
let t_on_ns = 1e9*(centre[start] + (settled - start)*(centre[1] - centre[0]) - edge)
let ceff_final_pf = 1e12*ceff_final

* active part alone: Ceff under CHG, from the windows that lie wholly between 40 ns after EN
* and the fall of CHG, is the passive part, and the active part is what it adds after CHG
let charge_end = $charge_end
let window_s = centre[1] - centre[0]
let charged = 0
let ceff_charge = 0
let k = start
while k < windows
  if (centre[k] - window_s/2 ge edge + 40e-9) & (centre[k] + window_s/2 le charge_end)
    let ceff_charge = ceff_charge + ceff[k]
    let charged = charged + 1
  end
  let k = k + 1
end
let ceff_charge = ceff_charge/charged
let active_final = ceff_final - ceff_charge
let settled_active = start
let k = start
while k < windows
  if ceff[k] - ceff_charge < 0.8*active_final
    let settled_active = k + 1
  end
  let k = k + 1
end
* an active part under 1 pF never started, so it counts as never settled
if active_final < 1e-12
  let settled_active = windows
end
let t_on_active_ns = 1e9*(centre[start] + (settled_active - start)*window_s - edge)
let ceff_charge_pf = 1e12*ceff_charge
let charge_windows = charged
print t_on_ns ceff_final_pf t_on_active_ns ceff_charge_pf charge_windows
rusage time
.endc

.end
