yosys -import

set top     $::env(TOP)
set out     $::env(OUT)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Scan flops, drive strengths above 1 and cells with no logic function are
# kept out. The two-output flop loses to dfrbpq_1 on leakage.
set dont_use {
    sg13g2_dfrbp_*
    sg13g2_dfrbpq_2
    sg13g2_sdf*
    sg13g2_slgcp_*
    sg13g2_dlygate*
    sg13g2_decap_*
    sg13g2_fill_*
    sg13g2_antennanp
    sg13g2_sighold
    sg13g2_*_2
    sg13g2_*_4
    sg13g2_*_8
    sg13g2_*_16
}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# READ
read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top
hierarchy -check -top $top

# SYNTHESISE
synth -top $top -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
opt
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# TIES AND PORT BUFFERS
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECK AND WRITE
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out
