# dincap_ctrl to sg13g2 cells at the typical corner, for the transistor benches
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(CTRL_OUT)
set dont_use {-dont_use sg13g2_dfrbp_2 -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold}

read_liberty -lib $liberty
read_slang rtl/dincap_ctrl.sv --top dincap_ctrl
synth -top dincap_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -D 10000 -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/dincap_ctrl.stat stat -liberty $liberty
write_json $out/dincap_ctrl.json
write_verilog -noattr $out/dincap_ctrl.v
