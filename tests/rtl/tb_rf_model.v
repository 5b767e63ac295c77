`timescale 1ns/1ps
module tb_rf_model;
    reg clk = 0, wen = 0, ren = 0;
    reg [3:0] wa = 0, ra = 0;
    reg [15:0] wd = 0;
    wire [15:0] rd;

    rf_model dut (.CLK(clk), .WEN(wen), .WA(wa), .WD(wd), .REN(ren), .RA(ra), .RD(rd));

    always #5 clk = ~clk;

    task fail(input [8*64-1:0] what);
        begin
            $display("FAIL tb_rf_model: %0s at %0t", what, $time);
            $fatal(1);
        end
    endtask

    // inputs for the next edge, then that edge
    task edge_with(input w, input [3:0] a, input [15:0] d, input r, input [3:0] b);
        begin
            wen = w; wa = a; wd = d; ren = r; ra = b;
            @(posedge clk);
            #1;
        end
    endtask

    initial begin
        #1;
        if (rd !== 16'bx) fail("RD is not x at power-up");
        edge_with(1, 3, 16'h1234, 1, 3);
        if (rd !== 16'bx || dut.rd_known !== 1'b0) fail("a never-written word does not read x");
        edge_with(1, 3, 16'hBEEF, 1, 3);
        if (rd !== 16'h1234 || dut.rd_known !== 1'b1) fail("read-during-write does not return the old word");
        edge_with(0, 0, 16'h0, 1, 3);
        if (rd !== 16'hBEEF) fail("the next read does not return the new word");
        edge_with(1, 5, 16'h5555, 0, 5);
        if (rd !== 16'hBEEF) fail("RD does not hold while REN is low");
        edge_with(0, 0, 16'h0, 1, 5);
        if (rd !== 16'h5555) fail("a write with REN low is lost");
        $display("PASS tb_rf_model");
        $finish;
    end
endmodule
