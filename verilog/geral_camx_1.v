// Storage bit with an XNOR compare against the search line pair.
`timescale 1ns / 1ps
`default_nettype none

module geral_camx_1 (
    input  wire D,
    input  wire WE,
    input  wire WEB,
    input  wire SL,
    input  wire SLB,
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    output wire MATCH
);

    reg q;

    always @(*)
        if (WE)
            q = D;

    assign MATCH = ~((q & SLB) | (~q & SL));

endmodule

`default_nettype wire
