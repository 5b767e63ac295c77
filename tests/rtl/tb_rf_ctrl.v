`timescale 1ns/1ps
module tb_rf_ctrl;
    `include "default_pattern.vh"

    reg clk = 0, rst = 1;
    reg opt_wr = 0, opt_ptr = 0, opt_rd = 0;
    reg [3:0] opt_wa = 0, opt_ra = 0;
    reg [15:0] opt_wd = 0;
    wire ready, grant, arch_valid, wen, ren;
    wire [3:0] arch_addr, wa, ra;
    wire [15:0] arch_data, knob, wd, rd;

    rf_ctrl ctrl (.clk(clk), .rst(rst), .opt_wr(opt_wr), .opt_ptr(opt_ptr), .opt_wa(opt_wa), .opt_wd(opt_wd),
                  .opt_rd(opt_rd), .opt_ra(opt_ra), .ready(ready), .opt_rd_grant(grant), .arch_valid(arch_valid),
                  .arch_addr(arch_addr), .arch_data(arch_data), .knob(knob), .wen(wen), .wa(wa), .wd(wd),
                  .ren(ren), .ra(ra), .rd(rd));
    rf_model macro (.CLK(clk), .WEN(wen), .WA(wa), .WD(wd), .REN(ren), .RA(ra), .RD(rd));

    always #5 clk = ~clk;

    task fail(input [8*72-1:0] what);
        begin
            $display("FAIL tb_rf_ctrl: %0s at %0t", what, $time);
            $fatal(1);
        end
    endtask

    // checks at every edge
    reg        poll_last = 0, grant_last = 0;
    reg [15:0] knob_expected;
    integer    edges = 0, grants = 0;
    always @(posedge clk) begin
        if (!rst) begin
            edges = edges + 1;
            if (ren && !macro.written[ra])
                fail("a read of a word never written");
            if (grant && grant_last)
                fail("two archive reads back to back");
            if (grant) grants = grants + 1;
            knob_expected = poll_last ? rd : knob_expected;
            poll_last = ren && ra == 4'd0;
            grant_last = grant;
            #1;
            if (^knob === 1'bx)
                fail("KNOB is x");
            if (knob !== knob_expected)
                fail("KNOB is not the last word-0 read");
        end
    end

    reg [15:0] shadow [0:15];
    integer a, k;

    // one optimiser request for the next edge; returns after that edge
    task step;
        begin
            @(posedge clk);
            #2;
        end
    endtask

    task write(input use_ptr, input [3:0] addr, input [15:0] data);
        begin
            opt_wr = 1; opt_ptr = use_ptr; opt_wa = addr; opt_wd = data;
            step;
            opt_wr = 0;
        end
    endtask

    task archive_read(input [3:0] addr);
        begin
            opt_rd = 1; opt_ra = addr;
            #0;
            while (!grant) begin
                step;
            end
            step;
            opt_rd = 0;
            step;
            step;
            if (!arch_valid || arch_addr !== addr || arch_data !== shadow[addr])
                fail("archive read returns the wrong word");
        end
    endtask

    initial begin
        knob_expected = MB_PATTERN_0;
        for (a = 0; a < 16; a = a + 1) shadow[a] = mb_pattern(a);
        // reset, an optimiser write waiting from the start
        opt_wr = 1; opt_ptr = 0; opt_wa = 4'd7; opt_wd = 16'hDEAD;
        @(posedge clk); #1;
        if (knob !== MB_PATTERN_0) fail("KNOB is not pattern word 0 in reset");
        @(posedge clk); #1 rst = 0;
        // loader: 16 cycles, ready low, no optimiser write before it
        for (k = 0; k < 16; k = k + 1) begin
            if (ready) fail("ready before the default words are issued");
            step;
        end
        if (!ready) fail("not ready after 16 default words");
        // the macro takes the last default word; the waiting write goes out
        step;
        opt_wr = 0;
        for (a = 0; a < 16; a = a + 1)
            if (macro.mem[a] !== mb_pattern(a)) fail("the default pattern is not loaded");
        step;
        if (macro.mem[7] !== 16'hDEAD) fail("the optimiser's write waiting through the loader is lost");
        shadow[7] = 16'hDEAD;
        // ring pointer: words 1 to 15, then 1 again
        for (k = 1; k <= 16; k = k + 1) begin
            write(1, 4'd0, 16'hA000 + k);
            shadow[(k - 1) % 15 + 1] = 16'hA000 + k;
        end
        step;
        for (a = 1; a < 16; a = a + 1)
            if (macro.mem[a] !== shadow[a]) fail("the ring pointer skips or repeats a word");
        if (macro.mem[0] !== MB_PATTERN_0) fail("the ring pointer writes word 0");
        // a named word
        write(0, 4'd9, 16'h0909);
        shadow[9] = 16'h0909;
        step;
        if (macro.mem[9] !== 16'h0909) fail("a named write is lost");
        // hot swap: the poll in the write's cycle returns the old word 0, the next the new one
        write(0, 4'd0, 16'hC0DE);
        shadow[0] = 16'hC0DE;
        // the macro takes the write and the poll of word 0 at the same edge
        step;
        if (knob !== MB_PATTERN_0) fail("KNOB moved before the hot swap");
        step;
        if (knob !== MB_PATTERN_0) fail("read-during-write of word 0 does not return the old word");
        step;
        if (knob !== 16'hC0DE) fail("KNOB does not take the new word 0");
        // archive reads, one at a time, then requested back to back
        archive_read(4'd9);
        archive_read(4'd7);
        archive_read(4'd0);
        grants = 0;
        opt_rd = 1; opt_ra = 4'd3;
        for (k = 0; k < 10; k = k + 1) step;
        opt_rd = 0;
        if (grants != 5) fail("a held archive read is not granted every second cycle");
        step; step; step;
        $display("PASS tb_rf_ctrl (%0d edges)", edges);
        $finish;
    end
endmodule
