* Dincap test-mode entry and exit
.include spice/dincap_core.spice
.include spice/dincap.spice

* Sequence, CHG leads each TEST change by one cycle
.param tcycle=10n tcharge=160n edge=100p
.param tentry=1u thold=2u
.param texit={tentry+thold} tstop={tentry+2*thold}

* Supply
vsup vdd_feed 0 dc {vdd}
rsup vdd_feed vdd 10m
rvss vss 0 10m

* Logic pins, code 4
ven en_feed 0 dc {vdd}
ren en_feed en 1k
vtest test_feed 0 pwl(0 0 {tentry+tcycle} 0 {tentry+tcycle+edge} {vdd} {texit+tcycle} {vdd} {texit+tcycle+edge} 0)
rtest test_feed test 1k
vchg chg_feed 0 pwl(0 0 {tentry} 0 {tentry+edge} {vdd} {tentry+tcharge} {vdd} {tentry+tcharge+edge} 0
+ {texit} 0 {texit+edge} {vdd} {texit+tcharge} {vdd} {texit+tcharge+edge} 0)
rchg chg_feed chg 1k
vtrim0 trim0_feed 0 dc 0
rtrim0 trim0_feed trim0 1k
vtrim1 trim1_feed 0 dc 0
rtrim1 trim1_feed trim1 1k
vtrim2 trim2_feed 0 dc {vdd}
rtrim2 trim2_feed trim2 1k

* Idle test input and pad
vtin tin_feed 0 dc 0
rtin tin_feed tin 50
cpad atest vss 2p
rpad atest vss 1meg

xdut vdd vss en test chg trim0 trim1 trim2 tin atest dincap

.save v(xdut.inp) v(xdut.inn) v(xdut.vb)
.tran 0.1n {tstop} 0 1n

* INP and INN over the whole run
.meas tran inp_min_v min v(xdut.inp)
.meas tran inp_max_v max v(xdut.inp)
.meas tran inn_min_v min v(xdut.inn)
.meas tran inn_max_v max v(xdut.inn)

* VB 320 ns after each TEST change, against the settled value of the new mode
.meas tran vb_entry find v(xdut.vb) at={tentry+tcycle+320n}
.meas tran vb_test find v(xdut.vb) at={texit}
.meas tran vb_exit find v(xdut.vb) at={texit+tcycle+320n}
.meas tran vb_normal find v(xdut.vb) at={tstop}
.meas tran vb_error_mv param='1000*max(abs(vb_entry-vb_test), abs(vb_exit-vb_normal))'

.end
