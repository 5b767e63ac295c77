`timescale 1ns/1ps
// A deliberate test bug: rf_model, except that the first write of each of words 2 to 14 (the load of
// the default pattern) is dropped. tb_workload with MACRO=standin_no_load must count errors.
module standin_no_load (
    input  wire        CLK,
    input  wire        WEN,
    input  wire [3:0]  WA,
    input  wire [15:0] WD,
    input  wire        REN,
    input  wire [3:0]  RA,
    output reg  [15:0] RD
);
    reg [15:0] mem [0:15];
    reg [15:0] written, seen;

    initial begin
        written = 16'd0;
        seen = 16'd0;
        RD = 16'bx;
    end

    always @(posedge CLK) begin
        if (REN)
            RD <= written[RA] ? mem[RA] : 16'bx;
        if (WEN) begin
            seen[WA] <= 1'b1;
            if (seen[WA] || WA < 4'd2 || WA > 4'd14) begin
                mem[WA] <= WD;
                written[WA] <= 1'b1;
            end
        end
    end
endmodule
