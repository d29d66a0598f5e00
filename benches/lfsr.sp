Dincap supply noise under an LFSR-driven inverter load

.include spice/dincap.spice

* Two identical supply networks, one with the macro and one without. The whole
* 5 ohm + 680 nH sits in the VDD line, and VSS of each copy is the bench ground.
Vwith supply_with 0 {vdd}
Rwith supply_with with_mid 5
Lwith with_mid vdd_with 680n
Cwith vdd_with 0 10p
Vwithout supply_without 0 {vdd}
Rwithout supply_without without_mid 5
Lwithout without_mid vdd_without 680n
Cwithout vdd_without 0 10p

* macro, enabled at trim code 4
Vhigh high 0 {vdd}
Vlow low 0 0
Vcharge charge 0 pulse(0 {vdd} 10n 100p 100p 200n 10u)
Ren high en 1k
Rtest low test 1k
Rchg charge chg 1k
Rtrim0 low trim0 1k
Rtrim1 low trim1 1k
Rtrim2 high trim2 1k
Rtin low tin 1k
xdut vdd_with 0 en test chg trim0 trim1 trim2 tin atest dincap
Catest atest 0 2p
Ratest atest 0 1meg

* 100 MHz pattern clock
Vclock clock_analog 0 pulse(0 1 5n 100p 100p 4.9n 10n)
Aclock [clock_analog] [clock] clock_bridge
.model clock_bridge adc_bridge(in_low=0.4 in_high=0.6 rise_delay=10p fall_delay=10p)

* 16-bit Fibonacci LFSR, x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1
* Bit 15 is loaded with s0 ^ s2 ^ s3 ^ s5 and every other bit with its upper
* neighbour. The seed is set bit by bit through the model of each flop.
Afeed1 [s0 s2] feed02 feed_xor
Afeed2 [s3 s5] feed35 feed_xor
Afeed3 [feed02 feed35] feed feed_xor
Aflop0 s1 clock NULL NULL s0 NULL flop_one
Aflop1 s2 clock NULL NULL s1 NULL flop_zero
Aflop2 s3 clock NULL NULL s2 NULL flop_zero
Aflop3 s4 clock NULL NULL s3 NULL flop_zero
Aflop4 s5 clock NULL NULL s4 NULL flop_zero
Aflop5 s6 clock NULL NULL s5 NULL flop_one
Aflop6 s7 clock NULL NULL s6 NULL flop_one
Aflop7 s8 clock NULL NULL s7 NULL flop_one
Aflop8 s9 clock NULL NULL s8 NULL flop_zero
Aflop9 s10 clock NULL NULL s9 NULL flop_zero
Aflop10 s11 clock NULL NULL s10 NULL flop_one
Aflop11 s12 clock NULL NULL s11 NULL flop_one
Aflop12 s13 clock NULL NULL s12 NULL flop_zero
Aflop13 s14 clock NULL NULL s13 NULL flop_one
Aflop14 s15 clock NULL NULL s14 NULL flop_zero
Aflop15 feed clock NULL NULL s15 NULL flop_one
.model feed_xor d_xor(rise_delay=10p fall_delay=10p)
.model flop_zero d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model flop_one d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=1)

* pattern onto the clean domain
Vclean clean 0 {vdd}
Abits [s0 s4 s8 s12] [bit0 bit4 bit8 bit12] bit_bridge
.model bit_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
xbuffer0 drive0 bit0 clean 0 sg13g2_buf_16
xbuffer4 drive4 bit4 clean 0 sg13g2_buf_16
xbuffer8 drive8 bit8 clean 0 sg13g2_buf_16
xbuffer12 drive12 bit12 clean 0 sg13g2_buf_16

* inverter load, one chain per bit and copy
.subckt chain input supply ground
xstage1 node1 input supply ground sg13g2_inv_16
xstage2 node2 node1 supply ground sg13g2_inv_16
xstage3 node3 node2 supply ground sg13g2_inv_16
.ends chain
xwith0 drive0 vdd_with 0 chain
xwith4 drive4 vdd_with 0 chain
xwith8 drive8 vdd_with 0 chain
xwith12 drive12 vdd_with 0 chain
xwithout0 drive0 vdd_without 0 chain
xwithout4 drive4 vdd_without 0 chain
xwithout8 drive8 vdd_without 0 chain
xwithout12 drive12 vdd_without 0 chain

* 1 us to settle, then a 2 us window
.tran 20p 3u 0 100p

.csparam vset = {vdd}

.control
* ngspice lowers trtol to 1 once A devices are present. They only drive
* bridges here, so we keep the analog default and rely on the 100 ps step limit.
set xtrtol=7
save vdd_with vdd_without

* hold each port, not its source, at the corner supply (the mean of the switching load is not included)
op
let source_with = vset + vset - v(vdd_with)
let source_without = vset + vset - v(vdd_without)
alter vwith dc = $&source_with
alter vwithout dc = $&source_without
run
meas tran vpp_off pp v(vdd_without) from=1u to=3u
meas tran vpp_on pp v(vdd_with) from=1u to=3u
let vpp_off_mv = 1e3*vpp_off
let vpp_on_mv = 1e3*vpp_on
let noise_ratio = vpp_on/vpp_off
print vpp_off_mv vpp_on_mv noise_ratio
rusage time
.endc

.end
