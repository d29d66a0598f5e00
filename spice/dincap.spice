* Dincap macro: core, input network and the MIM load

.include spice/dincap_core.spice
.include build/xschem/dincap_input.spice

.subckt dincap VDD VSS EN TEST CHG TRIM0 TRIM1 TRIM2 TIN ATEST
xcore VDD VSS EN TEST CHG TRIM0 TRIM1 TRIM2 TIN ATEST top vb out inp inn chgi chgb dincap_core
xinput VDD VSS top inp inn vb chgi chgb dincap_input

* CL, 2 pF, top plate on VDD
XCL VDD out cap_cmim w=36.5u l=36.5u m=1
.ends
