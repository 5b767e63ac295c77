`timescale 1ns/1ps
// A deliberate test bug: rf_model, except that a read at the edge of a write to the same word returns
// the new word, not the old. tb_workload with MACRO=standin_write_through must count errors.
module standin_write_through (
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

    initial begin
        written = 16'd0;
        RD = 16'bx;
    end

    always @(posedge CLK) begin
        if (REN)
            RD <= (WEN && WA == RA) ? WD : written[RA] ? mem[RA] : 16'bx;
        if (WEN) begin
            mem[WA] <= WD;
            written[WA] <= 1'b1;
        end
    end
endmodule
