`timescale 1ns/1ps

module rf_ctrl (
    input  wire        clk,
    input  wire        rst,
    // optimiser
    input  wire        opt_wr,
    input  wire        opt_ptr,
    input  wire [3:0]  opt_wa,
    input  wire [15:0] opt_wd,
    input  wire        opt_rd,
    input  wire [3:0]  opt_ra,
    output wire        ready,
    output wire        opt_rd_grant,
    output reg         arch_valid,
    output reg  [3:0]  arch_addr,
    output reg  [15:0] arch_data,
    output reg  [15:0] knob,
    // mb_rf16x16
    output reg         wen,
    output reg  [3:0]  wa,
    output reg  [15:0] wd,
    output reg         ren,
    output reg  [3:0]  ra,
    input  wire [15:0] rd
);

    // MB_PATTERN_0 to MB_PATTERN_15 and mb_pattern(a), made by rtl/pattern_vh.py
    `include "default_pattern.vh"

    reg  [4:0] ld;          // default words issued; 16 when done
    reg  [3:0] ptr;         // archive ring pointer, 1 to 15
    reg        last_arch;   // an archive read was issued at the last edge
    // a read issued at edge k: RD taken at edge k + 2, the edge after the macro's read
    reg        p1_v, p1_arch, p2_v, p2_arch;
    reg  [3:0] p1_a, p2_a;

    assign ready = ld[4];
    // no two archive reads back to back: word 0 is polled at least every second cycle
    assign opt_rd_grant = ready & opt_rd & ~last_arch;

    always @(posedge clk) begin
        if (rst) begin
            ld <= 5'd0;
            ptr <= 4'd1;
            last_arch <= 1'b0;
            wen <= 1'b0;
            wa <= 4'd0;
            wd <= 16'd0;
            ren <= 1'b0;
            ra <= 4'd0;
            p1_v <= 1'b0;
            p1_arch <= 1'b0;
            p1_a <= 4'd0;
            p2_v <= 1'b0;
            p2_arch <= 1'b0;
            p2_a <= 4'd0;
            arch_valid <= 1'b0;
            arch_addr <= 4'd0;
            arch_data <= 16'd0;
            knob <= MB_PATTERN_0;
        end else begin
            // write port: the default words first, then one optimiser write a cycle
            if (!ready) begin
                wen <= 1'b1;
                wa <= ld[3:0];
                wd <= mb_pattern(ld[3:0]);
                ld <= ld + 5'd1;
            end else if (opt_wr) begin
                wen <= 1'b1;
                wa <= opt_ptr ? ptr : opt_wa;
                wd <= opt_wd;
                if (opt_ptr)
                    ptr <= (ptr == 4'd15) ? 4'd1 : ptr + 4'd1;
            end else begin
                wen <= 1'b0;
            end
            // read port: from the edge after word 0's default write, word 0 or a granted archive word
            ren <= (ld != 5'd0);
            ra <= opt_rd_grant ? opt_ra : 4'd0;
            last_arch <= opt_rd_grant;
            p1_v <= (ld != 5'd0);
            p1_arch <= opt_rd_grant;
            p1_a <= opt_rd_grant ? opt_ra : 4'd0;
            p2_v <= p1_v;
            p2_arch <= p1_arch;
            p2_a <= p1_a;
            // RD of the read issued two edges ago
            arch_valid <= p2_v & p2_arch;
            if (p2_v && p2_arch) begin
                arch_addr <= p2_a;
                arch_data <= rd;
            end
            if (p2_v && p2_a == 4'd0)
                knob <= rd;
        end
    end

endmodule
