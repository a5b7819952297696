`timescale 1ns/1ps

module clkgen_tb;

    // Clock generator's numbers
    localparam int PERIOD  = 64;      // clocks a chopping period
    localparam int DEAD    = 2;       // clocks with c1 = c2 = 0 at each swap
    localparam int C_HIGH  = 30;      // clocks each c is high
    localparam int Q_HIGH  = 32;      // clocks each q is high
    localparam int LONGEST = 34;      // the longest level in the table: c low, PERIOD - C_HIGH
    localparam int RST_CNT = 2;       // the count that a release continues from
    localparam int RS_CLOCKS = 384;   // RS falls on this clock after a release
    localparam real TCLK    = 156.25; // ns: 6.4 MHz
    localparam int MAX_CLOCKS = 40000; // the run's bound, above its 31,076 clocks

    // Checks
    localparam int K_X = 0, K_OVERLAP = 1, K_COMPL = 2, K_AGREE = 3, K_DEAD = 4, K_QEDGE = 5,
                   K_PULSE = 6, K_HALVES = 7, K_PERIOD = 8, K_TABLE = 9, K_RESET = 10,
                   K_RELEASE = 11, K_RS = 12, K_CHANGE = 13, N_CHECKS = 14;

    function automatic string check_name(input int k);
        case (k)
            K_X:       return "x";           // an output unknown (x or z)
            K_OVERLAP: return "overlap";     // c1 and c2 high together
            K_COMPL:   return "complement";  // q1 equal to q2
            K_AGREE:   return "agree";       // a c phase high without its q phase
            K_DEAD:    return "dead";        // dead time not exactly DEAD, or c out of turn
            K_QEDGE:   return "q_edge";      // not one q edge strictly inside each dead time
            K_PULSE:   return "pulse";       // a whole high pulse other than C_HIGH or Q_HIGH
            K_HALVES:  return "halves";      // c1's pulse unlike c2's last, q1's unlike q2's
            K_PERIOD:  return "period";      // rises not PERIOD apart, or a level held too long
            K_TABLE:   return "table";       // outputs unlike the table at the bench's count
            K_RESET:   return "reset";       // not c1 = q1 = 1, c2 = q2 = 0 in reset
            K_RELEASE: return "release";     // an output moved at the release
            K_RS:      return "rs";          // RS unknown, not high in reset and for RS_CLOCKS
                                             // clocks after a release, not low after, or a glitch
            default:   return "change";      // x, overlap, complement or reset, 1 ps after a change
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
    logic c1, c2, q1, q2, rs;

    clkgen dut (.clk(clk), .rst_n(rst_n), .c1(c1), .c2(c2), .q1(q1), .q2(q2), .rs(rs));

    always #(TCLK / 2) clk = ~clk;

    // ---- TABLE: {c1, c2, q1, q2} at each count ----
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
    int rs_clocks = 0;                // rising clock edges since the last release

    // ---- FAILURES ----
    int failures = 0;
    int fails_of [N_CHECKS];
    int printed = 0;

    task automatic fail(input int k, input string what);
        failures++;
        fails_of[k]++;
        if (printed < 20) begin
            printed++;
            $display("FAIL %s at %0t: %s (c1 c2 q1 q2 rs = %b %b %b %b %b, rst_n %b, count %0d)",
                     check_name(k), $realtime, what, c1, c2, q1, q2, rs, rst_n, cnt_ref);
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

    // ---- BENCH'S COUNT ----
    always @(posedge clk) begin
        clocks++;
        if (rst_n === 1'b1) begin
            cnt_ref = (cnt_ref + 1) % PERIOD;
            rs_clocks++;
        end
        if (clocks > MAX_CLOCKS) begin
            $display("clkgen_tb: clock bound %0d passed, run stopped without a figure", MAX_CLOCKS);
            $finish;
        end
    end

    // ---- RESET ----
    // 1 ps after time zero (low from there, no edge), after its falling edge (no clock edge is
    // near, so only the reset can have moved them) and after every rising clock edge while low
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

    // ---- EVERY OUTPUT CHANGE ----
    always @(c1 or c2 or q1 or q2) begin
        #0.001;
        if (unknown(outs())) fail(K_CHANGE, "unknown output after a change");
        else begin
            if (c1 && c2) fail(K_CHANGE, "c1 and c2 high together after a change");
            if (q1 == q2) fail(K_CHANGE, "q1 equal to q2 after a change");
            if (rst_n === 1'b0) check_reset_levels(K_CHANGE, "after a change in reset");
        end
    end

    // ---- RS ----
    // RS's level from the bench's count: high in reset and up to the RS_CLOCKS-th clock after
    // the release, low from that clock on
    function automatic logic rs_ref();
        return (rst_n === 1'b0) || (rs_clocks < RS_CLOCKS);
    endfunction

    task automatic check_rs(input string where);
        if (rs === 1'bx || rs === 1'bz) fail(K_RS, {"RS unknown ", where});
        else if (rs !== rs_ref())
            fail(K_RS, $sformatf("RS %b %s, %0d clocks after the release", rs, where, rs_clocks));
    endtask

    // Edges are counted where they happen, so that a glitch of no width still counts: RS rises
    // only as the reset is asserted and falls once a release, on the RS_CLOCKS-th clock.
    always @(posedge rs) begin
        if (rst_n !== 1'b0) fail(K_RS, "RS rose out of reset");
    end

    always @(negedge rs) begin
        #0.001;
        if (rst_n !== 1'b1) fail(K_RS, "RS fell in reset");
        else if (rs_clocks != RS_CLOCKS)
            fail(K_RS, $sformatf("RS fell %0d clocks after the release", rs_clocks));
    end

    always @(rs) begin
        #0.001;
        check_rs("1 ps after a change");
    end

    // ---- STATE SINCE THE LAST RELEASE ----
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
        rs_clocks = 0;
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
        if (rs !== 1'b1) fail(K_RS, "RS not high at the release");
    end

    // ---- SAMPLE, HALF A CLOCK AFTER THE RISING EDGE ----
    always @(negedge clk) begin
        if (rst_n === 1'b0) check_reset_levels(K_RESET, "at a sample in reset");
        else if (rst_n === 1'b1) sample();
        check_rs("at a sample");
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

    // ---- STIMULUS ----
    // It never waits on the outputs, so a broken clock generator still ends the run.
    int releases = 0;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        // Reset from time zero, released a quarter clock after the third edge; four periods, so
        // the next reset comes while RS is still high.
        repeat (3) @(posedge clk);
        #(TCLK / 4) rst_n = 1'b1;
        releases++;
        repeat (4 * PERIOD) @(posedge clk);
        // One reset at each count of the period: asserted 5/8 of a clock after the edge, held 1
        // to 3 clocks, released a quarter or three quarters of a clock after an edge. Seven
        // periods after each release: RS falls in the seventh.
        for (int k = 0; k < PERIOD; k++) begin
            do @(negedge clk); while (cnt_ref != k);
            #(TCLK / 8) rst_n = 1'b0;
            repeat (1 + k % 3) @(posedge clk);
            if (k % 2 == 0) #(TCLK / 4);
            else #(3 * TCLK / 4);
            rst_n = 1'b1;
            releases++;
            repeat (7 * PERIOD) @(posedge clk);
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
