* Dincap core: reference, gain stage, follower, switches and port decap (the drawn part)

.include build/xschem/dincap_switches.spice
.include build/xschem/dincap_ref.spice
.include build/xschem/dincap_gain.spice
.include build/xschem/dincap_follower.spice
.include build/xschem/dincap_decap.spice

.subckt dincap_core VDD VSS EN TEST CHG TRIM0 TRIM1 TRIM2 TIN ATEST TOP VB OUT INP INN CHGI CHGB
xswitches VDD VSS EN TEST CHG TIN TOP OUT ATEST eni enb CHGI CHGB dincap_switches
xref VDD VSS eni enb CHGI CHGB TRIM0 TRIM1 TRIM2 vpt vpf VB vcas vbf dincap_ref
xgain VDD VSS INP INN o1 vpt vcas ish CHGI dincap_gain
xfollower VDD VSS o1 OUT vpf vbf CHGI CHGB dincap_follower
xdecap VDD VSS dincap_decap
.ends
