// Storage bit with an inverting three-state read port.
`timescale 1ns / 1ps
`default_nettype none

module geral_latrd_1 (
    input  wire D,
    input  wire WE,
    input  wire WEB,
    input  wire RE,
    input  wire REB,
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    output wire Z
);

    reg q;

    always @(*)
        if (WE)
            q = D;

    assign Z = RE ? ~q : 1'bz;

endmodule

`default_nettype wire
