`timescale 1ns/1ps
module tb_workload;
    reg clk = 0;
    wire wen, ren, done, bad_pattern, take;
    wire [3:0] wa, ra, wa_macro;
    wire [15:0] wd, rd;
    wire [7:0] errors;
    integer edges = 0;

    workload harness (.clk(clk), .rd_hi(rd[15:8]), .rd_lo(rd[7:0]), .wen(wen), .wa(wa), .wd_hi(wd[15:8]), .wd_lo(wd[7:0]), .ren(ren), .ra(ra), .errors(errors),
                      .done(done), .bad_pattern(bad_pattern), .take(take));
    // SWAP_WA: the planted fault swapped_address_lines on the stand-in
`ifdef SWAP_WA
    assign wa_macro = {wa[3:2], wa[0], wa[1]};
`else
    assign wa_macro = wa;
`endif
    // MACRO: a stand-in of tests/rtl/ in place of rf_model
`ifndef MACRO
`define MACRO rf_model
`endif
    `MACRO macro (.CLK(clk), .WEN(wen), .WA(wa_macro), .WD(wd), .REN(ren), .RA(ra), .RD(rd));

    always #5 clk = ~clk;
    always @(posedge clk) edges = edges + 1;

    initial begin
        wait (done === 1'b1 || edges == 200);
        #1;
        $display("errors = %0d done = %0d bad_pattern = %0d edges = %0d unread = %0d loads_read = %0d hot_swaps = %0d",
                 errors, done, bad_pattern, edges, harness.unread[15:1] != 15'd0, harness.loads_read,
                 harness.hot_swaps);
        $finish;
    end
endmodule
