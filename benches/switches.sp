* Dincap switches and decode, on-resistances and decode levels

.include build/xschem/dincap_switches.spice

* Defaults for hand runs
.param vdd=1.2
.param out_level=0.8

* Three copies of the cell, one per mode
* normal: EN and CHG high, TEST low
* test: EN and TEST high, CHG low
* standby: EN low, TEST and CHG high (standby must win over TEST)
xnormal vdd_normal vss_normal en_normal test_normal chg_normal tin_normal top_normal out_normal
+ atest_normal eni_normal enb_normal chgi_normal chgb_normal dincap_switches
xtest vdd_test vss_test en_test test_test chg_test tin_test top_test out_test
+ atest_test eni_test enb_test chgi_test chgb_test dincap_switches
xstandby vdd_standby vss_standby en_standby test_standby chg_standby tin_standby top_standby out_standby
+ atest_standby eni_standby enb_standby chgi_standby chgb_standby dincap_switches

* Supplies
vsupply supply 0 {vdd}
rsupply_normal supply vdd_normal 0.1
rsupply_test supply vdd_test 0.1
rsupply_standby supply vdd_standby 0.1
rground_normal vss_normal 0 0.1
rground_test vss_test 0 0.1
rground_standby vss_standby 0 0.1

* Control inputs from the logic, asserted at 20 ns with 1 ns edges
vhigh logic_high 0 pwl(0 0 20n 0 21n {vdd})
vlow logic_low 0 0
ren_normal logic_high en_normal 200
rtest_normal logic_low test_normal 200
rchg_normal logic_high chg_normal 200
ren_test logic_high en_test 200
rtest_test logic_high test_test 200
rchg_test logic_low chg_test 200
ren_standby logic_low en_standby 200
rtest_standby logic_high test_standby 200
rchg_standby logic_high chg_standby 200

* Decode output loads
ceni_normal eni_normal 0 20f
cenb_normal enb_normal 0 20f
cchgi_normal chgi_normal 0 20f
cchgb_normal chgb_normal 0 20f
ceni_test eni_test 0 20f
cenb_test enb_test 0 20f
cchgi_test chgi_test 0 20f
cchgb_test chgb_test 0 20f
ceni_standby eni_standby 0 20f
cenb_standby enb_standby 0 20f
cchgi_standby chgi_standby 0 20f
cchgb_standby chgb_standby 0 20f

* Test tone input, idling at the VSS level
vtin tin_source 0 0
rtin_normal tin_source tin_normal 50
rtin_test tin_source tin_sense 50
vsense_tin tin_sense tin_test 0
rtin_standby tin_source tin_standby 50

* TOP with the coupling capacitor and a load from the supply that drives the measuring current
* (about 0.6 mA through the mux, 55 uA through the TIN gate)
ctop_normal top_normal 0 1.5p
rload_normal supply top_sense 2k
vsense_top top_sense top_normal 0
ctop_test top_test 0 1.5p
rload_test supply top_test 20k
ctop_standby top_standby 0 1.5p
rload_standby supply top_standby 2k

* Amplifier output near 0.8 V through its output resistance
vout out_source 0 {out_level}
rout_normal out_source out_normal 500
rout_test out_source out_sense 500
vsense_out out_sense out_test 0
rout_standby out_source out_standby 500

* ATEST pad, 2 pF and 1 Mohm
* The test copy also has a 20 kohm tester load, because through 1 Mohm alone
* the drop across the gate would be below 1 mV, too close to the solver tolerance.
catest_normal atest_normal 0 2p
rpad_normal atest_normal 0 1meg
catest_test atest_test 0 2p
rpad_test atest_test 0 1meg
rtester atest_test 0 20k
catest_standby atest_standby 0 2p
rpad_standby atest_standby 0 1meg

.control
set num_threads=1
tran 0.1n 400n
let last = length(time) - 1

* On-resistances at the end of the run
let mux = (v(top_normal) - v(vss_normal)) / i(vsense_top)
let tin = (v(top_test) - v(tin_test)) / -i(vsense_tin)
let atest = (v(out_test) - v(atest_test)) / i(vsense_out)
let mux_ron_ohm = mux[last]
let tin_ron_ohm = tin[last]
let atest_ron_ohm = atest[last]
print mux_ron_ohm tin_ron_ohm atest_ron_ohm

* ATEST gate leakage in normal mode, read from the pad resistor
let leak = 1e3 * v(atest_normal)
let atest_leak_na = leak[last]
let standby = 1e3 * (v(top_standby) - v(vss_standby))
let standby_top_drop_mv = standby[last]
print atest_leak_na standby_top_drop_mv

* Decode levels
let rail = v(vdd_normal)
let high = 0.9 * rail[last]
let low = 0.1 * rail[last]
let n_eni = v(eni_normal)
let n_enb = v(enb_normal)
let n_testi = v(xnormal.testi)
let n_chgi = v(chgi_normal)
let n_chgb = v(chgb_normal)
let t_eni = v(eni_test)
let t_enb = v(enb_test)
let t_testi = v(xtest.testi)
let t_chgi = v(chgi_test)
let t_chgb = v(chgb_test)
let s_eni = v(eni_standby)
let s_enb = v(enb_standby)
let s_testi = v(xstandby.testi)
let s_chgi = v(chgi_standby)
let s_chgb = v(chgb_standby)
let normal_eni_v = n_eni[last]
let normal_enb_v = n_enb[last]
let normal_testi_v = n_testi[last]
let normal_chgi_v = n_chgi[last]
let normal_chgb_v = n_chgb[last]
let test_eni_v = t_eni[last]
let test_enb_v = t_enb[last]
let test_testi_v = t_testi[last]
let test_chgi_v = t_chgi[last]
let test_chgb_v = t_chgb[last]
let standby_eni_v = s_eni[last]
let standby_enb_v = s_enb[last]
let standby_testi_v = s_testi[last]
let standby_chgi_v = s_chgi[last]
let standby_chgb_v = s_chgb[last]
print normal_eni_v normal_enb_v normal_testi_v normal_chgi_v normal_chgb_v
print test_eni_v test_enb_v test_testi_v test_chgi_v test_chgb_v
print standby_eni_v standby_enb_v standby_testi_v standby_chgi_v standby_chgb_v

* Each output within 10% of the rail it should be at
let wrong = (normal_eni_v lt high) + (normal_enb_v gt low) + (normal_testi_v gt low)
let wrong = wrong + (normal_chgi_v lt high) + (normal_chgb_v gt low)
let wrong = wrong + (test_eni_v lt high) + (test_enb_v gt low) + (test_testi_v lt high)
let wrong = wrong + (test_chgi_v gt low) + (test_chgb_v lt high)
let wrong = wrong + (standby_eni_v gt low) + (standby_enb_v lt high) + (standby_testi_v gt low)
let wrong = wrong + (standby_chgi_v gt low) + (standby_chgb_v lt high)
let decode_errors = wrong
print decode_errors
rusage time
.endc

.end
