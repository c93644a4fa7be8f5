// Testbench that writes and reads geral_latrd_1 and times Z against the delays it is given.
`timescale 1ns / 1ps
`default_nettype none

module geral_latrd_1_tb;

    // Delays of the model's specify block in ns, which the test must set
    parameter real D_RISE = -1.0;       // D to Z, Z rising
    parameter real D_FALL = -1.0;
    parameter real WE_RISE = -1.0;      // WE rising to Z
    parameter real WE_FALL = -1.0;
    parameter real RE_RISE = -1.0;      // RE rising, Z from z to 1
    parameter real RE_FALL = -1.0;      // RE rising, Z from z to 0
    parameter real OFF_FROM_0 = -1.0;   // RE falling, Z from 0 to z
    parameter real OFF_FROM_1 = -1.0;   // RE falling, Z from 1 to z

    // The simulator rounds each delay to its 1 ps precision, which may be
    // half a picosecond off the specify entry
    localparam real TOLERANCE = 0.0006;

    reg D, WE, RE;
    wire WEB = ~WE;
    wire REB = ~RE;
    wire Z;

    real start;
    real changed;
    integer changes;
    integer failures;

    geral_latrd_1 bit_cell (.D(D), .WE(WE), .WEB(WEB), .RE(RE), .REB(REB), .Z(Z));

    always @(Z) begin
        changed = $realtime;
        changes = changes + 1;
    end

    // An input edge at START, then one change of Z to LEVEL after DELAY
    task expect_change(input [8*24:1] name, input LEVEL, input real delay);
        begin
            #5;
            if (Z !== LEVEL || changes != 1 || changed - start > delay + TOLERANCE
                    || changed - start < delay - TOLERANCE) begin
                $display("FAIL %0s: Z %b after %0d changes, %.4f ns from the edge, against %.4f ns",
                         name, Z, changes, changed - start, delay);
                failures = failures + 1;
            end else
                $display("ok %0s", name);
        end
    endtask

    task edge_on(input [8*2:1] pin, input level);
        begin
            changes = 0;
            start = $realtime;
            case (pin)
                "D": D = level;
                "WE": WE = level;
                "RE": RE = level;
            endcase
        end
    endtask

    initial begin
        failures = 0;
        changes = 0;
        D = 0;
        WE = 0;
        RE = 0;
        #5;

        // WRITE 1, READ IT BACK
        D = 1;
        #1 WE = 1;
        #5 WE = 0;
        #1 D = 0;
        #5;
        if (Z !== 1'bz) begin
            $display("FAIL Z is %b with the read port off", Z);
            failures = failures + 1;
        end
        edge_on("RE", 1);
        expect_change("read 1, Z falls", 1'b0, RE_FALL);
        edge_on("RE", 0);
        expect_change("read 1 ends", 1'bz, OFF_FROM_0);

        // WRITE 0, READ IT BACK
        #1 WE = 1;
        #5 WE = 0;
        #5;
        edge_on("RE", 1);
        expect_change("read 0, Z rises", 1'b1, RE_RISE);
        edge_on("RE", 0);
        expect_change("read 0 ends", 1'bz, OFF_FROM_1);

        // TRANSPARENT WITH THE PORT ON
        RE = 1;
        WE = 1;
        #5;
        edge_on("D", 1);
        expect_change("D rises, Z falls", 1'b0, D_FALL);
        edge_on("D", 0);
        expect_change("D falls, Z rises", 1'b1, D_RISE);

        // WRITE ENABLE EDGES
        WE = 0;
        #1 D = 1;
        #5;
        edge_on("WE", 1);
        expect_change("WE writes 1, Z falls", 1'b0, WE_FALL);
        WE = 0;
        #1 D = 0;
        #5;
        edge_on("WE", 1);
        expect_change("WE writes 0, Z rises", 1'b1, WE_RISE);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
