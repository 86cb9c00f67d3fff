yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     [file join $root build logic]
file mkdir $out

# READ
read_liberty -lib $liberty
read_slang -D QUESAR_SG13G2_CELLS $root/rtl/quesar_ctrl.sv
hierarchy -check -top quesar_ctrl

# MAP
synth -top quesar_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# PORTS AND TIES
# Every output port gets a driver of its own, so no port aliases another net.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# WRITE
tee -o $out/quesar_ctrl.stat stat -liberty $liberty
write_verilog -noattr $out/quesar_ctrl.v
write_json $out/quesar_ctrl.json
