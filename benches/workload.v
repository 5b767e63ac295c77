`timescale 1ns/1ps
// Every port is 8 bits or narrower: Verilator lists ports by width class first, and d_cosim takes its
// pins in that order, so with one class the order is the declaration's (tests/test_rtl.py checks it).
module workload (
    input  wire        clk,
    input  wire [7:0]  rd_hi,
    input  wire [7:0]  rd_lo,
    output wire        wen,
    output wire [3:0]  wa,
    output wire [7:0]  wd_hi,
    output wire [7:0]  wd_lo,
    output wire        ren,
    output wire [3:0]  ra,
    output reg  [7:0]  errors,
    output reg         done,
    output reg         bad_pattern,
    output wire        take
);
    `include "default_pattern.vh"

    localparam WRITES = 24;
    localparam SEED = 16'hACE1;
    localparam LOAD = 2'd0, WRITE = 2'd1, READ = 2'd2, DRAIN = 2'd3;

    reg  [1:0]  rst_count = 2'd0;
    wire        rst = (rst_count != 2'd3);
    reg  [1:0]  phase;
    reg  [15:0] lfsr;
    reg  [5:0]  count;
    reg  [15:0] unread, loaded, ever;
    reg  [3:0]  lowest, first_loaded;
    integer     n;
    reg         opt_wr, opt_ptr, opt_rd;
    reg  [1:0]  quiet;
    reg  [3:0]  opt_wa, opt_ra;
    reg  [15:0] opt_wd;
    reg  [4:0]  loads_read;
    reg  [7:0]  hot_swaps;
    reg  [1:0]  hot_state;
    reg  [15:0] hot_word;
    wire        ready, grant, arch_valid;
    wire [3:0]  arch_addr;
    wire [15:0] arch_data, knob, model_rd, wd;
    wire [15:0] rd = {rd_hi, rd_lo};
    assign wd_hi = wd[15:8];
    assign wd_lo = wd[7:0];

    rf_ctrl u_ctrl (.clk(clk), .rst(rst), .opt_wr(opt_wr), .opt_ptr(opt_ptr), .opt_wa(opt_wa),
                    .opt_wd(opt_wd), .opt_rd(opt_rd), .opt_ra(opt_ra), .ready(ready), .opt_rd_grant(grant),
                    .arch_valid(arch_valid), .arch_addr(arch_addr), .arch_data(arch_data), .knob(knob),
                    .wen(wen), .wa(wa), .wd(wd), .ren(ren), .ra(ra), .rd(rd));
    rf_model u_model (.CLK(clk), .WEN(wen), .WA(wa), .WD(wd), .REN(ren), .RA(ra), .RD(model_rd));

    // the default pattern's words must be pairwise distinct, or a load that failed could pass
    integer i, j;
    initial begin
        bad_pattern = 1'b0;
        for (i = 0; i < 16; i = i + 1)
            for (j = i + 1; j < 16; j = j + 1)
                if (mb_pattern(i[3:0]) == mb_pattern(j[3:0]))
                    bad_pattern = 1'b1;
        errors = 8'd0;
        done = 1'b0;
    end

    // the controller takes RD two edges after it issued the read: compare the same word of the model;
    // take is high in the cycle before an edge at which RD is taken
    assign take = u_ctrl.p2_v;

    always @(posedge clk)
        if (!rst && u_ctrl.p2_v && u_model.rd_known && rd !== model_rd && errors != 8'hFF)
            errors <= errors + 8'd1;

    wire [15:0] lfsr_next = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

    // words written at the macro's pins and not read since, as they stand after this edge; a read at
    // the edge of a write to the same word returns the old word, so the write stays unread
    wire [15:0] unread_next = (unread & ~((ren ? 16'd1 : 16'd0) << ra)) | ((wen ? 16'd1 : 16'd0) << wa);

    always @(posedge clk)
        unread <= rst ? 16'd0 : unread_next;

    // words that hold their loaded word, not yet read (the first write of a word is its load), and the
    // loaded words read back at the pins
    wire [15:0] read_mask = (ren ? 16'd1 : 16'd0) << ra;
    wire [15:0] write_mask = (wen ? 16'd1 : 16'd0) << wa;
    wire [15:0] loaded_next = (loaded & ~read_mask & ~write_mask) | (write_mask & ~ever);

    always @(posedge clk)
        if (rst) begin
            loaded <= 16'd0;
            ever <= 16'd0;
            loads_read <= 5'd0;
        end else begin
            loaded <= loaded_next;
            ever <= ever | write_mask;
            if (ren && loaded[ra])
                loads_read <= loads_read + 5'd1;
        end

    // hot swaps at the pins: a write of word 0 at an edge that polls word 0, then a later poll, before
    // word 0 is written again, whose RD (taken at the edge after it) is the new word
    always @(posedge clk)
        if (rst) begin
            hot_state <= 2'd0;
            hot_word <= 16'd0;
            hot_swaps <= 8'd0;
        end else begin
            if (hot_state == 2'd2 && u_ctrl.p2_v && u_ctrl.p2_a == 4'd0 && rd === hot_word && hot_swaps != 8'hFF)
                hot_swaps <= hot_swaps + 8'd1;
            if (wen && wa == 4'd0) begin
                hot_state <= (ren && ra == 4'd0) ? 2'd1 : 2'd0;
                hot_word <= wd;
            end else if (hot_state == 2'd1 && ren && ra == 4'd0)
                hot_state <= 2'd2;
            else if (hot_state == 2'd2)
                hot_state <= 2'd0;
        end

    // the lowest archive word unread after this edge, and the lowest that still holds its loaded word; a
    // word whose read is on the pins now is not asked for
    always @* begin
        lowest = 4'd0;
        first_loaded = 4'd0;
        for (n = 15; n >= 1; n = n - 1) begin
            if (unread_next[n])
                lowest = n[3:0];
            if (loaded_next[n])
                first_loaded = n[3:0];
        end
    end

    // the next seeded write: every sixth to word 0 (at least four hot swaps whatever the seed), otherwise
    // a quarter to word 0, a quarter to a named word, half through the ring pointer
    wire        hot = (count % 6 == 6'd2) || (lfsr_next[1:0] == 2'd0);
    wire        next_ptr = !hot && lfsr_next[1];
    wire [3:0]  next_wa = hot ? 4'd0 : lfsr_next[7:4];
    // the ring pointer that the controller uses for a write asked for now
    wire [3:0]  ptr_then = (opt_wr && opt_ptr && ready) ? ((u_ctrl.ptr == 4'd15) ? 4'd1 : u_ctrl.ptr + 4'd1) : u_ctrl.ptr;
    wire [3:0]  target = next_ptr ? ptr_then : next_wa;
    // a write waits while its word holds a loaded word not yet read; a write of word 0 goes out at an edge
    // that grants an archive read, so that it meets a poll, and not within three cycles of the last
    wire        blocked = loaded_next[target] ||
                          (target == 4'd0 && (quiet != 2'd0 || (!u_ctrl.opt_rd_grant && lowest != 4'd0)));
    // the archive read beside: the word a write waits for, else loaded words first, then the lowest unread
    wire [3:0]  want = (blocked && target != 4'd0) ? target : (first_loaded != 4'd0) ? first_loaded : lowest;

    // optimiser: the seeded writes with an archive read beside them, then the archive words still unread;
    // a write of word 0 asks for no read in its own cycle
    always @(posedge clk) begin
        if (rst_count != 2'd3)
            rst_count <= rst_count + 2'd1;
        if (rst) begin
            phase <= LOAD;
            lfsr <= SEED;
            count <= 6'd0;
            opt_wr <= 1'b0;
            opt_ptr <= 1'b0;
            opt_wa <= 4'd0;
            opt_wd <= 16'd0;
            opt_rd <= 1'b0;
            opt_ra <= 4'd0;
            quiet <= 2'd0;
        end else begin
            case (phase)
                LOAD: if (ready) phase <= WRITE;
                WRITE: begin
                    quiet <= (quiet != 2'd0) ? quiet - 2'd1 : 2'd0;
                    opt_rd <= want != 4'd0;
                    opt_ra <= want;
                    if (count == WRITES) begin
                        opt_wr <= 1'b0;
                        phase <= READ;
                    end else if (blocked) begin
                        opt_wr <= 1'b0;
                    end else begin
                        lfsr <= lfsr_next;
                        opt_wr <= 1'b1;
                        opt_wd <= lfsr_next;
                        opt_ptr <= next_ptr;
                        opt_wa <= next_wa;
                        count <= count + 6'd1;
                        if (target == 4'd0) begin
                            opt_rd <= 1'b0;
                            quiet <= 2'd3;
                        end
                    end
                end
                READ: begin
                    if (lowest == 4'd0) begin
                        opt_rd <= 1'b0;
                        count <= 6'd0;
                        phase <= DRAIN;
                    end else begin
                        opt_rd <= 1'b1;
                        opt_ra <= lowest;
                    end
                end
                DRAIN: begin
                    count <= count + 6'd1;
                    if (count == 6'd3)
                        done <= 1'b1;
                end
            endcase
        end
    end
endmodule
