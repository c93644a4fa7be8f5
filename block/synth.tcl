# usage: yosys -c block/synth.tcl (KIT_LIB and OUT in the environment)
# Synthesises the decode and control alone. The array's three-state
# bitlines have several drivers each, which the flow's synthesis refuses,
# so the array stays a structural netlist beside this one.
yosys -import

set kit $::env(KIT_LIB)
set out $::env(OUT)
set dont_use {*probe* *lpflow* *clkbuf* *clkinv* *dlygate* *dlymetal*}

# READ
read_liberty -lib $kit
read_verilog -defer block/control.v
hierarchy -check -top geral_block_control

# SYNTHESIS
synth -top geral_block_control -flatten
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}
dfflibmap -liberty $kit {*}$dont_use_args
opt
abc -liberty $kit {*}$dont_use_args
opt_clean -purge

# PORTS
# Every output must have a driver of its own, because OpenROAD reads no
# assignment between ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

# WRITE
stat -liberty $kit
write_verilog -noattr -noexpr -nohex -nodec $out
