`timescale 1ns/1ps
// A deliberate test bug: rf_model, except that a write of word 0 is dropped when the read port reads
// word 0 at the same edge (the hot swap). tb_workload with MACRO=standin_rdw_drop must count errors.
module standin_rdw_drop (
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
            RD <= written[RA] ? mem[RA] : 16'bx;
        if (WEN && !(REN && RA == 4'd0 && WA == 4'd0)) begin
            mem[WA] <= WD;
            written[WA] <= 1'b1;
        end
    end
endmodule
