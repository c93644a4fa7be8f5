# Deliberate test bug: RE and REB of word_6_bit_2 (geral_latrd_1) exchanged,
# so that it drives local_bitline_1[2] while row 2 is not selected.
read_db $env(IN)
set block [ord::get_db_block]
set inst [$block findInst word_6_bit_2]
set enable [$inst findITerm RE]
set enableBar [$inst findITerm REB]
set enableNet [$enable getNet]
set enableBarNet [$enableBar getNet]

$inst setDoNotTouch 0
$enable disconnect
$enableBar disconnect
$enable connect $enableBarNet
$enableBar connect $enableNet
$inst setDoNotTouch 1

write_db $env(OUT)
