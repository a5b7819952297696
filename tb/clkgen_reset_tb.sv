`timescale 1ns/1ps

module clkgen_reset_tb;

    localparam int PERIOD      = 64;       // clocks a chopping period
    localparam int RST_CNT     = 2;        // the count that a release continues from
    localparam int RS_CLOCKS   = 384;      // RS falls on this clock after the release
    localparam int RUN_PERIODS = 7;        // periods checked after the release: RS falls in the 7th
    localparam real TCLK       = 156.25;   // ns: 6.4 MHz
    localparam real T_REL      = 1000.0;   // ns: as benches/clock.inc, 15.6 ns before a rising edge

    logic clk   = 1'b0;
    logic rst_n = 1'b0;                    // reset asserted from time zero, with no edge
    logic c1, c2, q1, q2, rs;

    // Registers with no initial value: x in Icarus, as +verilator+rand+reset sets them in Verilator
    clkgen dut (.clk(clk), .rst_n(rst_n), .c1(c1), .c2(c2), .q1(q1), .q2(q2), .rs(rs));

    always #(TCLK / 2) clk = ~clk;

    // Table: {c1, c2, q1, q2} at each count
    function automatic logic [3:0] table_at(input int n);
        logic t_c1, t_c2, t_q1;
        t_c1 = (n >= 2) && (n <= 31);
        t_c2 = (n >= 34) && (n <= 63);
        t_q1 = (n >= 1) && (n <= 32);
        return {t_c1, t_c2, t_q1, !t_q1};
    endfunction

    // An output unknown (x or z): the XOR of the five is x then. Not $isunknown: Icarus 13 can
    // return 1 for it on a concatenation or a function's result with no bit unknown.
    function automatic bit unknown(input logic [4:0] v);
        return (^v) === 1'bx;
    endfunction

    int cnt_ref = RST_CNT;                 // the table's count that the outputs should show
    int rs_clocks = 0;                     // rising clock edges since the release
    int reset_failures = 0;
    int samples = 0;
    int printed = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            cnt_ref = (cnt_ref + 1) % PERIOD;
            rs_clocks++;
        end
    end

    task automatic fail(input string what, input string where);
        reset_failures++;
        if (printed < 20) begin
            printed++;
            $display("FAIL at %0t (%s): %s (c1 c2 q1 q2 rs = %b %b %b %b %b, rst_n %b)",
                     $realtime, where, what, c1, c2, q1, q2, rs, rst_n);
        end
    endtask

    // At the event itself: unknown outputs only (the edge's own updates may still be pending).
    task automatic check_known(input string where);
        samples++;
        if (unknown({c1, c2, q1, q2, rs})) fail("unknown output", where);
    endtask

    // Settled: unknown, the reset's levels, or the table after the release; RS high in reset
    // and up to the RS_CLOCKS-th clock after the release, low from there
    task automatic check_all(input string where);
        logic [3:0] v;
        v = {c1, c2, q1, q2};
        samples++;
        if (unknown({v, rs})) fail("unknown output", where);
        else if (rst_n !== 1'b0 && rst_n !== 1'b1) fail("RST_N unknown", where);
        else if (!rst_n && v != 4'b1010) fail("not c1 = q1 = 1, c2 = q2 = 0 in reset", where);
        else if (!rst_n && rs != 1'b1) fail("RS not high in reset", where);
        else if (rst_n && v != table_at(cnt_ref))
            fail($sformatf("not the table at count %0d (%b)", cnt_ref, table_at(cnt_ref)), where);
        else if (rst_n && rs != (rs_clocks < RS_CLOCKS))
            fail($sformatf("RS %b %0d clocks after the release", rs, rs_clocks), where);
    endtask

    initial begin
        #0;
        check_all("time 0, after #0");
        #0.001;
        check_all("time 0 settled, 1 ps");
    end

    always @(c1 or c2 or q1 or q2 or rs) begin
        check_known("output change");
        #0.001;
        check_all("1 ps after an output change");
    end

    always @(posedge clk or negedge clk) begin
        check_known("clock edge");
        #0.001;
        check_all("1 ps after a clock edge");
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #T_REL rst_n = 1'b1;
        #0.001 check_all("1 ps after the release");
        repeat (RUN_PERIODS * PERIOD) @(posedge clk);
        #(TCLK / 4);
        $display("clkgen_reset_tb: released at %.1f ns, %0d samples", T_REL, samples);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
