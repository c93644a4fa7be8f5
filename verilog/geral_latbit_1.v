// Storage bit that is transparent while WE is high.
`timescale 1ns / 1ps
`default_nettype none

module geral_latbit_1 (
    input  wire D,
    input  wire WE,
    input  wire WEB,
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    output reg  Q
);

    always @(*)
        if (WE)
            Q = D;

endmodule

`default_nettype wire
