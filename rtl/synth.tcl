yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/rtl/outphase_reg.json

# cells the netlister and the analog benches should never see
set avoid {
    sky130_fd_sc_hd__probe*
    sky130_fd_sc_hd__lpflow*
    sky130_fd_sc_hd__dlclkp*
    sky130_fd_sc_hd__sdlclkp*
    sky130_fd_sc_hd__clkdlybuf*
    sky130_fd_sc_hd__dlygate*
    sky130_fd_sc_hd__dlymetal*
    sky130_fd_sc_hd__sdf*
    sky130_fd_sc_hd__sedf*
    sky130_fd_sc_hd__*_0
}
set dont_use {}
foreach cell $avoid {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/outphase_reg.sv
hierarchy -check -top outphase_reg
synth -top outphase_reg -flatten

# flops
dfflibmap -liberty $liberty {*}$dont_use
opt_clean

# logic
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants and output drivers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X outphase_reg
splitnets
opt_clean -purge

check -assert
tee -o build/rtl/outphase_reg.stat stat -liberty $liberty
select -module outphase_reg
write_json -selected $output
