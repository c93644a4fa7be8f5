// Decode and control of the register file and CAM block, synthesised into kit cells.
module geral_block_control (
    input  wire        clk,
    input  wire        rst,
    input  wire        rf_we,
    input  wire [2:0]  rf_waddr,
    input  wire [7:0]  rf_wdata,
    input  wire [2:0]  rf_raddr,
    output wire [7:0]  rf_rdata,
    input  wire        cam_we,
    input  wire [2:0]  cam_waddr,
    input  wire [3:0]  cam_wdata,
    input  wire [3:0]  cam_key,
    output wire [7:0]  match,

    output reg  [7:0]  word_d,
    output wire [7:0]  word_we,
    output wire [7:0]  word_web,
    output wire [3:0]  row_re,
    output wire [3:0]  row_reb,
    output wire [1:0]  bank_re,
    output wire [1:0]  bank_reb,
    input  wire [7:0]  global_bitline,

    output reg  [3:0]  entry_d,
    output reg         valid_d,
    output wire [7:0]  entry_we,
    output wire [7:0]  entry_web,
    output wire [3:0]  search,
    output wire [3:0]  search_b,
    input  wire [31:0] entry_match,
    input  wire [7:0]  valid_q
);

    // WRITE DATA
    // Captured on the edge at which the word's clock gate samples its
    // GATE, so the latches are open for the following high phase.
    always @(posedge clk) begin
        word_d  <= rf_wdata;
        entry_d <= cam_wdata;
        valid_d <= ~rst;
    end

    // WORD AND ENTRY ENABLES
    // GATE comes from the inputs, not from registers, to avoid writing
    // the next cycle's data. Reset opens every entry to clear its valid bit.
    wire [7:0] word_gate  = rf_we ? (8'b1 << rf_waddr) : 8'b0;
    wire [7:0] entry_gate = rst ? 8'hff : cam_we ? (8'b1 << cam_waddr) : 8'b0;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : gate
            sky130_fd_sc_hd__dlclkp_1 word_clock (.CLK(clk), .GATE(word_gate[i]), .GCLK(word_we[i]));
            sky130_fd_sc_hd__inv_2 word_complement (.A(word_we[i]), .Y(word_web[i]));
            sky130_fd_sc_hd__dlclkp_1 entry_clock (.CLK(clk), .GATE(entry_gate[i]), .GCLK(entry_we[i]));
            sky130_fd_sc_hd__inv_2 entry_complement (.A(entry_we[i]), .Y(entry_web[i]));
        end
    endgenerate

    // READ ENABLES
    // Words w and w + 4 share a row enable, so each bank always has one
    // read port on and no local bitline floats.
    assign row_re   = 4'b1 << rf_raddr[1:0];
    assign row_reb  = ~row_re;
    assign bank_re  = {rf_raddr[2], ~rf_raddr[2]};
    assign bank_reb = ~bank_re;
    assign rf_rdata = global_bitline;

    // SEARCH
    assign search   = cam_key;
    assign search_b = ~cam_key;

    generate
        for (i = 0; i < 8; i = i + 1) begin : entry
            assign match[i] = valid_q[i] & (&entry_match[4 * i +: 4]);
        end
    endgenerate

endmodule
