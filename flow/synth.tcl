yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/rtl/lethe_ctrl.synth.v

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/lethe_ctrl.sv
hierarchy -check -top lethe_ctrl
synth -flatten -top lethe_ctrl

# cells the kit's own flow keeps out of synthesis
set cell_lists $::env(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd
set dont_use {}
foreach list {no_synth.cells drc_exclude.cells} {
    set handle [open $cell_lists/$list]
    foreach cell [split [read $handle] \n] {
        if {[string trim $cell] ne ""} { lappend dont_use -dont_use [string trim $cell] }
    }
    close $handle
}

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants through tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

tee -o [file rootname $output].stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
