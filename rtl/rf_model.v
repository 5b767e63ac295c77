`timescale 1ns/1ps
module rf_model (
`ifdef USE_POWER_PINS
    inout  wire        VDD,
    inout  wire        VSS,
`endif
    input  wire        CLK,
    input  wire        WEN,
    input  wire [3:0]  WA,
    input  wire [15:0] WD,
    input  wire        REN,
    input  wire [3:0]  RA,
    output reg  [15:0] RD
);

    reg [15:0] mem [0:15];
    reg [15:0] written;
    // for simulators without x: whether RD holds a written word
    reg        rd_known;

    initial begin
        written = 16'd0;
        rd_known = 1'b0;
        RD = 16'bx;
    end

    // a read returns the word before this edge's write (same-address read-during-write: the old word)
    always @(posedge CLK) begin
        if (REN) begin
            RD <= written[RA] ? mem[RA] : 16'bx;
            rd_known <= written[RA];
        end
        if (WEN) begin
            mem[WA] <= WD;
            written[WA] <= 1'b1;
        end
    end

endmodule
