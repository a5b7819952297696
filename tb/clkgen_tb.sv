`timescale 1ns/1ps
// clkgen_tb: the self-checking bench of the clock generator (rtl/clkgen.sv). Plain SystemVerilog
// for Verilator 5 (--binary --timing) and Icarus 13 (-g2012); make clkgen-bench runs it in both.
//
// The checks come from the specification: the table and the reset clauses in the clkgen header,
// and sprquad architecture, "Clocking" (design review R1, R8). Every clock is sampled half a
// clock after its rising edge; at each sample after a release of the reset:
//   x          no output unknown (x or z)
//   overlap    c1 and c2 never high together
//   complement q1 and q2 complementary
//   agree      q1 high while c1 is, q2 high while c2 is (each quad phase spans its chopper phase)
//   dead       both c low for exactly DEAD = 2 clocks at each swap (no longer at any clock, no
//              shorter at the rise that ends it), c1 and c2 taking turns
//   q_edge     each q edge strictly inside a dead time: c1 = c2 = 0 at the clock before it and
//              at the clock after it; q1 rising in the dead time after c2, falling in the one
//              after c1; exactly one q edge in each dead time
//   pulse      each whole high pulse as long as the table's: c 30 clocks, q 32 clocks
//   halves     each whole high pulse of c1 as long as c2's last, q1 as long as q2's last
//   period     each output's rising edges PERIOD = 64 clocks apart, and every output at each
//              clock equal to its level PERIOD clocks before; no level held longer than the
//              table's longest (c low 34, q 32 clocks)
//   table      the outputs equal the header's table at the count that the bench keeps: count 2
//              at the release (the header: the counter continues from count 2), one more at
//              every rising clock edge after it
// and the reset (R8):
//   reset      RST_N low forces c1 = q1 = 1 and c2 = q2 = 0 at once: checked 1 ps after time
//              zero (low from there, with no edge), 1 ps after the reset's falling edge (no
//              clock edge is near, so only the reset can have moved them), 1 ps after every
//              rising clock edge while it is low, and at every sample in it
//   release    no output moves at the release (1 ps after the reset's rising edge)
//   change     at every change of an output (1 ps after it): x, overlap, complement, and the
//              reset's levels while RST_N is low
// Stimulus: the 6.4 MHz clock; RST_N low from time zero, released a quarter clock after the
// third rising edge, then four chopping periods; then 64 resets, one asserted at each count of the period (0 to 63,
// the bench's count, 5/8 of a clock after its edge), held 1 to 3 clocks, released a quarter or
// three quarters of a clock after an edge, each followed by four periods and the clocks up to
// the next count: 18,788 clocks. The stimulus never waits on the outputs, so a broken
// clock generator still ends the run.
// Each check that fails at a sample or a change counts one failure (the first 20 are printed,
// the sum for each check at the end). Last line: failures = N.

module clkgen_tb;

    // The specification's numbers (clkgen header; sprquad architecture, "Clocking").
    localparam int PERIOD  = 64;      // clocks a chopping period
    localparam int DEAD    = 2;       // clocks with c1 = c2 = 0 at each swap
    localparam int C_HIGH  = 30;      // clocks each c is high
    localparam int Q_HIGH  = 32;      // clocks each q is high
    localparam int LONGEST = 34;      // the longest level in the table: c low, PERIOD - C_HIGH
    localparam int RST_CNT = 2;       // the count that a release continues from
    localparam real TCLK    = 156.25; // ns: 6.4 MHz
    localparam int MAX_CLOCKS = 30000; // the run's bound, above its 18,788 clocks

    // Check names, in the order of the header above.
    localparam int K_X = 0, K_OVERLAP = 1, K_COMPL = 2, K_AGREE = 3, K_DEAD = 4, K_QEDGE = 5,
                   K_PULSE = 6, K_HALVES = 7, K_PERIOD = 8, K_TABLE = 9, K_RESET = 10,
                   K_RELEASE = 11, K_CHANGE = 12, N_CHECKS = 13;

    function automatic string check_name(input int k);
        case (k)
            K_X:       return "x";
            K_OVERLAP: return "overlap";
            K_COMPL:   return "complement";
            K_AGREE:   return "agree";
            K_DEAD:    return "dead";
            K_QEDGE:   return "q_edge";
            K_PULSE:   return "pulse";
            K_HALVES:  return "halves";
            K_PERIOD:  return "period";
            K_TABLE:   return "table";
            K_RESET:   return "reset";
            K_RELEASE: return "release";
            default:   return "change";
        endcase
    endfunction

    function automatic string out_name(input int k);
        case (k)
            3: return "c1";
            2: return "c2";
            1: return "q1";
            default: return "q2";
        endcase
    endfunction

    logic clk   = 1'b0;
    logic rst_n = 1'b0;               // reset from time zero
    logic c1, c2, q1, q2;

    clkgen dut (.clk(clk), .rst_n(rst_n), .c1(c1), .c2(c2), .q1(q1), .q2(q2));

    always #(TCLK / 2) clk = ~clk;

    // ---- the specification's table: {c1, c2, q1, q2} at each count ----
    //   count   0   1   2 .. 31  32  33  34 .. 63
    //   c1      0   0   1 ..  1   0   0   0 ..  0
    //   c2      0   0   0 ..  0   0   0   1 ..  1
    //   q1      0   1   1 ..  1   1   0   0 ..  0
    //   q2      1   0   0 ..  0   0   1   1 ..  1
    function automatic logic [3:0] table_at(input int n);
        logic t_c1, t_c2, t_q1;
        t_c1 = (n >= 2) && (n <= 31);
        t_c2 = (n >= 34) && (n <= 63);
        t_q1 = (n >= 1) && (n <= 32);
        return {t_c1, t_c2, t_q1, !t_q1};
    endfunction

    int cnt_ref = RST_CNT;            // the table's count that the outputs should show
    int clocks = 0;                   // rising clock edges so far

    // ---- failures ----
    int failures = 0;
    int fails_of [N_CHECKS];
    int printed = 0;

    task automatic fail(input int k, input string what);
        failures++;
        fails_of[k]++;
        if (printed < 20) begin
            printed++;
            $display("FAIL %s at %0t: %s (c1 c2 q1 q2 = %b %b %b %b, rst_n %b, count %0d)",
                     check_name(k), $realtime, what, c1, c2, q1, q2, rst_n, cnt_ref);
        end
    endtask

    // An output unknown (x or z): the XOR of the four is x then. Not $isunknown: Icarus 13 can
    // return 1 for it on a concatenation or a function's result with no bit unknown.
    function automatic bit unknown(input logic [3:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic logic [3:0] outs();
        return {c1, c2, q1, q2};
    endfunction

    // The reset's levels: c1 = q1 = 1, c2 = q2 = 0.
    task automatic check_reset_levels(input int k, input string where);
        if (outs() !== 4'b1010) fail(k, {"not c1 = q1 = 1, c2 = q2 = 0 ", where});
    endtask

    // ---- the bench's count: the table's count that the outputs should show ----
    always @(posedge clk) begin
        clocks++;
        if (rst_n === 1'b1) cnt_ref = (cnt_ref + 1) % PERIOD;
        if (clocks > MAX_CLOCKS) begin
            $display("clkgen_tb: clock bound %0d passed, run stopped without a figure", MAX_CLOCKS);
            $finish;
        end
    end

    // ---- reset: at time zero (it is low from there), at its own falling edge, and at every
    // clock edge while it is low ----
    initial begin
        #0.001;
        check_reset_levels(K_RESET, "1 ps after time zero");
    end

    always @(negedge rst_n) begin
        #0.001;
        check_reset_levels(K_RESET, "1 ps after RST_N fell");
    end

    always @(posedge clk) begin
        if (rst_n === 1'b0) begin
            #0.001;
            check_reset_levels(K_RESET, "1 ps after a rising clock edge in reset");
        end
    end

    // ---- every output change ----
    always @(c1 or c2 or q1 or q2) begin
        #0.001;
        if (unknown(outs())) fail(K_CHANGE, "unknown output after a change");
        else begin
            if (c1 && c2) fail(K_CHANGE, "c1 and c2 high together after a change");
            if (q1 == q2) fail(K_CHANGE, "q1 equal to q2 after a change");
            if (rst_n === 1'b0) check_reset_levels(K_CHANGE, "after a change in reset");
        end
    end

    // ---- the state of the checks since the last release ----
    int          n_smp;               // samples since the release
    logic [3:0]  prev;                // the last sample
    logic [3:0]  hist [PERIOD];       // the last PERIOD samples, by n_smp % PERIOD
    int          run [4];             // clocks at the present level, each output
    bit          run_whole [4];       // that level began at an edge seen since the release
    int          hi_len [4];          // the last whole high pulse, each output (0: none yet)
    int          last_rise [4];       // sample of the last rising edge (-1: none yet)
    int          dead_run;            // samples with c1 = c2 = 0 so far in this dead time
    int          q_edges;             // q edges strictly inside this dead time
    int          last_c;              // the c phase high last: 1 or 2

    always @(posedge rst_n) begin
        // The release: the reset's levels are the last sample, with the phase of c1.
        cnt_ref = RST_CNT;
        n_smp = 0;
        prev = 4'b1010;
        for (int k = 0; k < 4; k++) begin
            run[k] = 0;
            run_whole[k] = 1'b0;
            hi_len[k] = 0;
            last_rise[k] = -1;
        end
        dead_run = 0;
        q_edges = 0;
        last_c = 1;
        #0.001;
        if (outs() !== 4'b1010) fail(K_RELEASE, "an output moved at the release");
    end

    // ---- every clock: the sample half a clock after the rising edge ----
    always @(negedge clk) begin
        if (rst_n === 1'b0) check_reset_levels(K_RESET, "at a sample in reset");
        else if (rst_n === 1'b1) sample();
    end

    task automatic sample();
        logic [3:0] v;
        logic [3:0] rose, fell;
        bit c_rose;
        v = outs();
        if (unknown(v)) begin
            fail(K_X, "unknown output");
            return;
        end
        rose = v & ~prev;
        fell = ~v & prev;
        c_rose = rose[3] || rose[2];

        if (c1 && c2) fail(K_OVERLAP, "c1 and c2 high together");
        if (q1 == q2) fail(K_COMPL, "q1 equal to q2");
        if ((c1 && !q1) || (c2 && !q2)) fail(K_AGREE, "a c phase high without its q phase");

        // The q edge, against the dead time as it stood before this sample.
        if (rose[1] || fell[1]) begin
            if (prev[3:2] == 2'b00 && v[3:2] == 2'b00) q_edges++;
            else fail(K_QEDGE, "q edge not strictly inside a dead time");
            if (rose[1] && last_c != 2) fail(K_QEDGE, "q1 rose in a dead time after c1");
            if (fell[1] && last_c != 1) fail(K_QEDGE, "q1 fell in a dead time after c2");
        end

        // The dead time and the order of the c phases.
        if (!c1 && !c2) begin
            dead_run++;
            if (dead_run > DEAD) fail(K_DEAD, "dead time longer than 2 clocks");
        end else begin
            if (c_rose) begin
                if (dead_run < DEAD) fail(K_DEAD, "dead time shorter than 2 clocks");
                if ((rose[3] && last_c == 1) || (rose[2] && last_c == 2))
                    fail(K_DEAD, "c1 and c2 out of turn");
                if (q_edges != 1) fail(K_QEDGE, "not one q edge in the dead time");
            end
            dead_run = 0;
            q_edges = 0;
            last_c = c1 ? 1 : 2;
        end

        // Pulses, halves and period of each output; index 3 c1, 2 c2, 1 q1, 0 q2 (as in v).
        for (int k = 0; k < 4; k++) begin
            if (rose[k] || fell[k]) begin
                if (fell[k] && run_whole[k]) begin
                    hi_len[k] = run[k];
                    if (run[k] != ((k >= 2) ? C_HIGH : Q_HIGH))
                        fail(K_PULSE, $sformatf("%s high %0d clocks", out_name(k), run[k]));
                    if (hi_len[k ^ 1] != 0 && hi_len[k ^ 1] != hi_len[k])
                        fail(K_HALVES, $sformatf("%s high %0d clocks, %s %0d", out_name(k),
                                                 hi_len[k], out_name(k ^ 1), hi_len[k ^ 1]));
                end
                if (rose[k]) begin
                    if (last_rise[k] >= 0 && n_smp - last_rise[k] != PERIOD)
                        fail(K_PERIOD, $sformatf("%s rose %0d clocks after its last rise",
                                                 out_name(k), n_smp - last_rise[k]));
                    last_rise[k] = n_smp;
                end
                run[k] = 1;
                run_whole[k] = 1'b1;
            end else begin
                run[k]++;
                if (run[k] == LONGEST + 1)
                    fail(K_PERIOD, $sformatf("%s held %0d clocks", out_name(k), run[k]));
            end
        end
        if (n_smp >= PERIOD && v != hist[n_smp % PERIOD])
            fail(K_PERIOD, "outputs differ from one period before");
        hist[n_smp % PERIOD] = v;

        if (v != table_at(cnt_ref))
            fail(K_TABLE, $sformatf("table at count %0d: %b", cnt_ref, table_at(cnt_ref)));

        prev = v;
        n_smp++;
    endtask

    // ---- the stimulus ----
    int releases = 0;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        // Reset from time zero, released a quarter clock after the third edge; four periods.
        repeat (3) @(posedge clk);
        #(TCLK / 4) rst_n = 1'b1;
        releases++;
        repeat (4 * PERIOD) @(posedge clk);
        // One reset at each count of the period.
        for (int k = 0; k < PERIOD; k++) begin
            do @(negedge clk); while (cnt_ref != k);
            #(TCLK / 8) rst_n = 1'b0;
            repeat (1 + k % 3) @(posedge clk);
            if (k % 2 == 0) #(TCLK / 4);
            else #(3 * TCLK / 4);
            rst_n = 1'b1;
            releases++;
            repeat (4 * PERIOD) @(posedge clk);
        end
        repeat (2) @(posedge clk);
        #(TCLK / 4);
        $display("clkgen_tb: %0d clocks, %0d releases of the reset", clocks, releases);
        for (int k = 0; k < N_CHECKS; k++)
            $display("  %-10s %0d failures", check_name(k), fails_of[k]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
