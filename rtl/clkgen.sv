`timescale 1ns/1ps
// Chopper and quad phases of sprquad from the 6.4 MHz bench clock.

module clkgen #(
    parameter int PERIOD = 64,  // clocks a chopping period: 6.4 MHz / 64 = f_chop = 100 kHz
    parameter int DEAD   = 2,   // clocks with c1 = c2 = 0 at each swap: 312.5 ns (no short)
    parameter int Q_LAG  = 1,   // clocks from a dead time's start to the q edge: 1 = its middle
    parameter int RS_CLOCKS = 384  // clocks of RS after the release: 60 us for the fast start
) (
    input  logic clk,    // bench clock, 6.4 MHz, rising edge active
    input  logic rst_n,  // asynchronous, active low: c1 = q1 = 1, c2 = q2 = 0
    output logic c1,     // chopper phase 1 (CH_IN and CH_FB through drv_ch)
    output logic c2,     // chopper phase 2, never high together with c1
    output logic q1,     // quad phase 1 (drv_qn, drv_qp); high = its branch conducts
    output logic q2,     // quad phase 2, complement of q1 (the drivers make the overlap)
    output logic rs      // fast start: high in reset and for RS_CLOCKS clocks after it
);

    // Edges: first count high (_ON), first count low again (_OFF)
    localparam int HALF    = PERIOD / 2;
    localparam int C1_ON   = DEAD;             // 2: c1 rises two clocks after c2 fell
    localparam int C1_OFF  = HALF;             // 32
    localparam int C2_ON   = HALF + DEAD;      // 34: two clocks after c1 fell
    localparam int C2_OFF  = PERIOD;           // 64 = 0: c2 falls as the counter wraps
    localparam int Q1_ON   = Q_LAG;            // 1: middle of the dead time 0-1
    localparam int Q1_OFF  = HALF + Q_LAG;     // 33: middle of the dead time 32-33
    // Release from count 2 (c1 = q1 = 1). The next clock changes only bit 0 of the counter, so
    // a release that some flops see a clock late still lands on a legal count: no output moves.
    localparam int RST_CNT = C1_ON;
    localparam int W       = $clog2(PERIOD);
    localparam int RW      = $clog2(RS_CLOCKS + 1);

    // The q edge must fall strictly inside the dead time, and the period must split evenly.
    if (PERIOD % 2 != 0 || DEAD < 2 || DEAD >= HALF || Q_LAG < 1 || Q_LAG >= DEAD) begin : g_bad
        $error("clkgen: need PERIOD even, 2 <= DEAD < PERIOD/2, 1 <= Q_LAG < DEAD");
    end

    logic [W-1:0] cnt;
    logic [W-1:0] cnt_nxt;
    logic         c1_r, c2_r, q1_r, q2_r;
    logic [RW-1:0] rs_cnt;
    logic         rs_r;

    assign cnt_nxt = (cnt == W'(PERIOD - 1)) ? '0 : cnt + 1'b1;

    // Each phase flop is loaded with the decode of the next count, so it changes on the same
    // clock edge as the counter and its output carries no decode glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt  <= W'(RST_CNT);
            c1_r <= 1'b1;
            c2_r <= 1'b0;
            q1_r <= 1'b1;
            q2_r <= 1'b0;
        end else begin
            cnt  <= cnt_nxt;
            c1_r <= (int'(cnt_nxt) >= C1_ON) && (int'(cnt_nxt) < C1_OFF);
            c2_r <= (int'(cnt_nxt) >= C2_ON) && (int'(cnt_nxt) < C2_OFF);
            q1_r <= (int'(cnt_nxt) >= Q1_ON) && (int'(cnt_nxt) < Q1_OFF);
            q2_r <= !((int'(cnt_nxt) >= Q1_ON) && (int'(cnt_nxt) < Q1_OFF));
        end
    end

    // RS falls on the RS_CLOCKS-th clock after the release, then the count stops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rs_cnt <= '0;
            rs_r   <= 1'b1;
        end else if (rs_r) begin
            rs_cnt <= rs_cnt + 1'b1;
            rs_r   <= int'(rs_cnt) + 1 < RS_CLOCKS;
        end
    end

    // Reset gates the pins whatever the flops hold: a two-state simulator that starts in reset
    // sees no reset edge, and a four-state one starts at x. One OR or AND, no decode: no glitch.
    assign c1 = c1_r | ~rst_n;
    assign c2 = c2_r & rst_n;
    assign q1 = q1_r | ~rst_n;
    assign q2 = q2_r & rst_n;
    assign rs = rs_r | ~rst_n;

endmodule
