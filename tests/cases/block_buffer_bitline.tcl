# Deliberate test bug: a kit buffer (sky130_fd_sc_hd__buf_2) between the
# dont_touch bitline local_bitline_0[0] and A of column driver bank_0_bit_0.
# The flow must never buffer a dont_touch net.
read_db $env(IN)
set block [ord::get_db_block]
set load [$block findInst bank_0_bit_0]
set pin [$load findITerm A]
set bitline [$pin getNet]

set buffer [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__buf_2] bitline_0_0_buffer]
set output [odb::dbNet_create $block bitline_0_0_buffered]
[$buffer findITerm X] connect $output

$bitline setDoNotTouch 0
$load setDoNotTouch 0
[$buffer findITerm A] connect $bitline
$pin disconnect
$pin connect $output
$load setDoNotTouch 1
$bitline setDoNotTouch 1

write_db $env(OUT)
