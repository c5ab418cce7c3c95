# run as: yosys -c synth/tapox_seq.tcl
# TAPOX_SEQ_PARAMS (for example "PULSE_CYCLES=4 WAKE_CYCLES=8") overrides parameters,
# TAPOX_SEQ_NETLIST the output path.

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/synth/tapox_seq.v
if {[info exists ::env(TAPOX_SEQ_NETLIST)]} {
    set netlist $::env(TAPOX_SEQ_NETLIST)
}
set overrides {}
if {[info exists ::env(TAPOX_SEQ_PARAMS)]} {
    foreach assignment $::env(TAPOX_SEQ_PARAMS) {
        lappend overrides -G $assignment
    }
}
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# read
yosys read_liberty -lib $library
yosys read_slang {*}$overrides --top tapox_seq rtl/tapox_seq.sv
yosys hierarchy -check -top tapox_seq

# map
yosys synth -top tapox_seq -flatten -nofsm
yosys dfflibmap {*}$avoid -liberty $library
yosys abc {*}$avoid -liberty $library
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# output drive
# Every port is loaded by analog inputs outside the logic, so the flops that
# drive ports are upsized, and a port that merely aliases another gets a buffer.
foreach flop {dfrtp dfstp dfxtp} {
    yosys chtype -map sky130_fd_sc_hd__${flop}_1 sky130_fd_sc_hd__${flop}_2 o:* %ci1 c:* %i
}
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge
yosys select -assert-none o:* %ci1 c:* %i t:*_0 t:*_1 %u %i
yosys select -assert-none t:\$*

# check and write
yosys check -assert
file mkdir [file dirname $netlist]
yosys tee -o [file rootname $netlist].stat stat -liberty $library
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
