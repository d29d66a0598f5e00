* Dincap plot deck: effective capacitance after enable, per 20 ns tone cycle

.include spice/dincap.spice

* Two copies of the macro, one with a 10 mV, 50 MHz tone on its supply and one
* without. We take the tone response as their difference, since the bias and
* CHG currents at enable are far larger than the 40 uA tone current.
Vtone source_tone 0 dc {vdd} sin({vdd} 10m 50meg)
Rtone source_tone port_tone 1
Vsense_tone port_tone vdd_tone 0
Vquiet source_quiet 0 {vdd}
Rquiet source_quiet port_quiet 1
Vsense_quiet port_quiet vdd_quiet 0

* EN and CHG from kit buffers, CHG high for 16 clock cycles
Vclean clean 0 {vdd}
Venable enable_in 0 pulse(0 {vdd} 5u 100p 100p 10u 20u)
Vcharge charge_in 0 pulse(0 {vdd} 5u 100p 100p 160n 20u)
xenable_tone en_tone enable_in clean 0 sg13g2_buf_2
xcharge_tone chg_tone charge_in clean 0 sg13g2_buf_2
xenable_quiet en_quiet enable_in clean 0 sg13g2_buf_2
xcharge_quiet chg_quiet charge_in clean 0 sg13g2_buf_2

* static pins at trim code 4
Vlow low 0 0
Rtest_tone low test_tone 1k
Rtrim0_tone low trim0_tone 1k
Rtrim1_tone low trim1_tone 1k
Rtrim2_tone clean trim2_tone 1k
Rtin_tone low tin_tone 1k
Catest_tone atest_tone 0 2p
Ratest_tone atest_tone 0 1meg
Rtest_quiet low test_quiet 1k
Rtrim0_quiet low trim0_quiet 1k
Rtrim1_quiet low trim1_quiet 1k
Rtrim2_quiet clean trim2_quiet 1k
Rtin_quiet low tin_quiet 1k
Catest_quiet atest_quiet 0 2p
Ratest_quiet atest_quiet 0 1meg

xdut_tone vdd_tone 0 en_tone test_tone chg_tone trim0_tone trim1_tone trim2_tone tin_tone atest_tone dincap
xdut_quiet vdd_quiet 0 en_quiet test_quiet chg_quiet trim0_quiet trim1_quiet trim2_quiet tin_quiet atest_quiet dincap

* 5 us in standby, 1.5 us after enable
.tran 0.1n 6.5u 0 1n

.control
set wr_singlescale
set wr_vecnames
save port_tone port_quiet en_tone chg_tone clean vsense_tone#branch vsense_quiet#branch
run
wrdata enable_pins.dat v(en_tone) v(chg_tone)
let half = 0.5*v(clean)[0]
meas tran t_enable when v(en_tone)=$&half rise=1
set enable_time = "$&t_enable"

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
print t_on_ns ceff_final_pf

* one row a tone cycle, at its centre
let ceff_window_pf = 1e12*ceff
setscale centre
wrdata enable_ceff.dat ceff_window_pf
.endc

.end
