* Dincap plots: Ceff at 50 MHz for every trim code

.include spice/dincap.spice
.include benches/pins.inc

* supply network of the ac plot
VSA supa 0 {vdd}
RSA supa na 5
LSA na porta 680n
C0A porta 0 10p
IACA 0 porta dc 0 ac 1
VIM porta pvdd 0
xdut pvdd 0 en test chg trim0 trim1 trim2 tin atest dincap

* control pins, TRIM from the code
VEN enx 0 {vdd}
REN enx en 1k
VCHG chgx 0 0
RCHG chgx chg 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Results go to the constant plot, the only one every AC run can see
let ceff = vector(8)
let level0 = vector(8)
let level1 = vector(8)
let level2 = vector(8)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 1 50meg 50meg
  let ceff[$c] = imag(i(vim) / v(porta)) / (2*pi*real(frequency)) * 1e12
  let level0[$c] = @vt0[dc]
  let level1[$c] = @vt1[dc]
  let level2[$c] = @vt2[dc]
end

* wrdata needs a scale, which the constant plot lacks
setplot new
let code = vector(8)
setscale code
let ceff50_pf = const.ceff
let trim0_v = const.level0
let trim1_v = const.level1
let trim2_v = const.level2
wrdata trim.dat ceff50_pf trim0_v trim1_v trim2_v
.endc

.end
