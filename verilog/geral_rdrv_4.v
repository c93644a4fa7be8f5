// Inverting three-state read-bitline driver of drive 4.
`timescale 1ns / 1ps
`default_nettype none

module geral_rdrv_4 (
    input  wire A,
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

    assign Z = RE ? ~A : 1'bz;

endmodule

`default_nettype wire
