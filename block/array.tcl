# usage: tclsh block/array.tcl OUT.v [power]
# Writes the block's top: the synthesised control and the geral array with
# its bitlines. With "power" every geral instance also gets its supply pins,
# for the block test and for simulation; the flow reads the form without.

set words 8
set bits 8
set banks 2
set entries 8
set keys 4

lassign $argv out power
set power [expr {$power eq "power"}]

proc supplies {} {
    if {!$::power} {
        return ""
    }
    return ", .VPWR(VDD), .VPB(VDD), .VGND(VSS), .VNB(VSS)"
}

proc instance {master name pins} {
    set connections {}
    foreach {pin net} $pins {
        lappend connections ".$pin\($net\)"
    }
    return "    $master $name ([join $connections {, }][supplies]);"
}

set lines {}
lappend lines "// Top of the register file and CAM block, written by block/array.tcl."
lappend lines "module geral_block ("
set ports {
    {input  ""     clk}
    {input  ""     rst}
    {input  ""     rf_we}
    {input  [2:0]  rf_waddr}
    {input  [7:0]  rf_wdata}
    {input  [2:0]  rf_raddr}
    {output [7:0]  rf_rdata}
    {input  ""     cam_we}
    {input  [2:0]  cam_waddr}
    {input  [3:0]  cam_wdata}
    {input  [3:0]  cam_key}
    {output [7:0]  match}
}
if {$power} {
    lappend ports {inout "" VDD} {inout "" VSS}
}
set declarations {}
foreach port $ports {
    lassign $port direction range name
    lappend declarations [string trimright [format "    %-6s %-6s %s" $direction $range $name]]
}
lappend lines "[join $declarations ",\n"]\n);"
lappend lines ""

# NETS
foreach {range name} {
    [7:0] word_d [7:0] word_we [7:0] word_web [3:0] row_re [3:0] row_reb
    [1:0] bank_re [1:0] bank_reb [7:0] global_bitline
    [7:0] local_bitline_0 [7:0] local_bitline_1
    [3:0] entry_d "" valid_d [7:0] entry_we [7:0] entry_web
    [3:0] search [3:0] search_b [31:0] entry_match [7:0] valid_q
} {
    lappend lines [string map {"  " " "} "wire $range $name;"]
    lset lines end "    [lindex $lines end]"
}
lappend lines ""

# CONTROL
set connections {}
foreach port {
    clk rst rf_we rf_waddr rf_wdata rf_raddr rf_rdata cam_we cam_waddr
    cam_wdata cam_key match word_d word_we word_web row_re row_reb bank_re
    bank_reb global_bitline entry_d valid_d entry_we entry_web search
    search_b entry_match valid_q
} {
    lappend connections "        .$port\($port\)"
}
lappend lines "    geral_block_control control (\n[join $connections ",\n"]\n    );"
lappend lines ""

# REGISTER FILE
# Words 0 to 3 are bank 0 and words 4 to 7 bank 1; the row enable is
# the word's place in its bank.
for {set word 0} {$word < $words} {incr word} {
    set bank [expr {$word / 4}]
    set row [expr {$word % 4}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines [instance geral_latrd_1 word_${word}_bit_$bit [list \
            D word_d\[$bit\] WE word_we\[$word\] WEB word_web\[$word\] \
            RE row_re\[$row\] REB row_reb\[$row\] Z local_bitline_$bank\[$bit\]]]
    }
}
lappend lines ""

# COLUMN DRIVERS
for {set bank 0} {$bank < $banks} {incr bank} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines [instance geral_rdrv_4 bank_${bank}_bit_$bit [list \
            A local_bitline_$bank\[$bit\] RE bank_re\[$bank\] REB bank_reb\[$bank\] \
            Z global_bitline\[$bit\]]]
    }
}
lappend lines ""

# CAM
for {set entry 0} {$entry < $entries} {incr entry} {
    for {set key 0} {$key < $keys} {incr key} {
        lappend lines [instance geral_camx_1 entry_${entry}_bit_$key [list \
            D entry_d\[$key\] WE entry_we\[$entry\] WEB entry_web\[$entry\] \
            SL search\[$key\] SLB search_b\[$key\] \
            MATCH entry_match\[[expr {$keys * $entry + $key}]\]]]
    }
    lappend lines [instance geral_latbit_1 entry_${entry}_valid [list \
        D valid_d WE entry_we\[$entry\] WEB entry_web\[$entry\] Q valid_q\[$entry\]]]
}
lappend lines ""
lappend lines "endmodule"

file mkdir [file dirname $out]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
