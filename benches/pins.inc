* control pins through 1 kohm, trim code from the code parameter, tone input idle at VSS, pad load on ATEST
.param code=4
VTEST testx 0 0
RTEST testx test 1k
VT0 trim0x 0 {vdd*(code-2*floor(code/2))}
RT0 trim0x trim0 1k
VT1 trim1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
RT1 trim1x trim1 1k
VT2 trim2x 0 {vdd*floor(code/4)}
RT2 trim2x trim2 1k
VTIN tinx 0 0
RTIN tinx tin 50
RPAD atest 0 1meg
CPAD atest 0 2p
