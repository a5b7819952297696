`timescale 1ns/1fs
// Bench of the real-number model, driven as the transistor benches drive the amplifier.

module tb_sprquad;
    localparam real T_CLK_NS = 1.0e9 / 6.4e6;  // 156.25 ns
    localparam real T_RST_NS = 1000.0;          // RST_N released at 1 us, as in benches/clock.inc
    localparam real VCM = 0.5;                   // the bridge's outputs: 1.0 V / 2
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic c1, c2, q1, q2, rs;
    real  inp, inn, outp, outn, vdd;
    real  vsig, fsig, tstop, tstep, vid;
    real  vs0 = 0.0;                             // summing nodes' start, +vs0= (default 0)
    string out_name;
    int   fd;

    // Self-check (+check)
    localparam real RAIL_MARGIN = 0.05;         // an output within 50 mV of a rail counts as railed
    localparam real GAIN_TOL_DB = 0.3;          // against 20 log10(Cin / Cfb)
    localparam real PHASE_TOL_DEG = 10.0;       // 180 deg would be a sign error
    localparam real T_CHOP_NS = 64.0 * T_CLK_NS;
    bit   check = 0;
    int   failures = 0;
    int   c1_rises = 0;
    real  fit_t0, fit_s, fit_c, out_min, out_max, gain_db, ideal_db, phase_deg;
    real  rs_fall_ns = -1.0;
    longint fit_n = 0;

    clkgen u_clkgen (.clk(clk), .rst_n(rst_n), .c1(c1), .c2(c2), .q1(q1), .q2(q2), .rs(rs));
    sprquad u_model (.inp(inp), .inn(inn), .vdd(vdd), .c1(c1), .c2(c2), .q1(q1), .q2(q2),
                     .rs(rs), .vs0(vs0), .outp(outp), .outn(outn));

    // A number as the model's parameter file takes it ([+-] digits [. digits] [e [+-] digits]).
    function automatic bit is_number(string s);
        int i = 0;
        int n = s.len();
        int digits = 0;
        int ed = 0;
        if (i < n && (s[i] == "+" || s[i] == "-")) i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; ed++; end
            if (ed == 0) return 0;
        end
        return i == n;
    endfunction

    function automatic real plusarg_real(string name, bit positive);
        string s;
        real v;
        if (!$value$plusargs({name, "=%s"}, s)) $fatal(1, "tb_sprquad: give +%s=", name);
        if (!is_number(s)) $fatal(1, "tb_sprquad: +%s=%s is not a number", name, s);
        v = s.atoreal();
        if (v != v || v > 1.0e300 || v < -1.0e300) $fatal(1, "tb_sprquad: +%s=%s is not finite", name, s);
        if (positive && v <= 0.0) $fatal(1, "tb_sprquad: +%s=%s must be > 0", name, s);
        return v;
    endfunction

    // 6.4 MHz clock
    initial forever #(T_CLK_NS / 2.0) clk = ~clk;

    // Reset, released at T_RST
    initial begin
        rst_n = 1'b0;
        #(T_RST_NS);
        rst_n = 1'b1;
    end

    // Input vid = vsig sin(2 pi fsig t) around VCM, every model step (the model reads half a
    // step later)
    initial begin
        #0;
        forever begin
            vid = vsig * $sin(2.0 * PI * fsig * $realtime * 1.0e-9);
            inp = VCM + vid / 2.0;
            inn = VCM - vid / 2.0;
            #(u_model.DT_NS);
        end
    end

    // Phase checks after the release of RST_N, every model step
    initial begin
        static logic q1_last = 1'b0, c1_last = 1'b0, c_last = 1'b0;
        #0;
        forever begin
            #(u_model.DT_NS);
            if (check && rst_n) begin
                if (c1 && c2) fail("c1 and c2 high together");
                if (q1 == q2) fail("q1 and q2 not complementary");
                if (q1 != q1_last && (c1 || c2 || c_last)) fail("quad edge outside the chopper dead time");
                if (c1 && !c1_last) c1_rises++;
                if (!rs && rs_fall_ns < 0.0) rs_fall_ns = $realtime;
            end
            q1_last = q1;
            c1_last = c1;
            c_last = c1 || c2;
        end
    end

    function automatic void fail(string what);
        failures++;
        if (failures <= 10) $display("tb_sprquad: FAIL at %0.1f ns: %s", $realtime, what);
    endfunction

    // Gain and sign at fsig over the whole periods of the record's second half
    task automatic check_sample(real t, real s_ref, real c_ref);
        if (t >= T_RST_NS * 1.0e-9) begin
            out_min = (outp < out_min) ? outp : out_min;
            out_min = (outn < out_min) ? outn : out_min;
            out_max = (outp > out_max) ? outp : out_max;
            out_max = (outn > out_max) ? outn : out_max;
        end
        if (t >= fit_t0 * (1.0 - 1.0e-12) && t < tstop * (1.0 - 1.0e-12)) begin
            fit_s += (outp - outn) * s_ref;
            fit_c += (outp - outn) * c_ref;
            fit_n++;
        end
    endtask

    task automatic check_report();
        real a, b, n_chop;
        if (fit_n < 8) $fatal(1, "tb_sprquad: %0d samples in the fit window, need 8 or more", fit_n);
        a = 2.0 * fit_s / fit_n / vsig;
        b = 2.0 * fit_c / fit_n / vsig;
        gain_db = 20.0 * $log10($sqrt(a * a + b * b));
        ideal_db = 20.0 * $log10(u_model.cin / u_model.cfb);
        phase_deg = $atan2(b, a) * 180.0 / PI;
        $display("tb_sprquad: fit at %g Hz over %0d samples from %g s", fsig, fit_n, fit_t0);
        $display("gain_db = %.4f", gain_db);
        $display("ideal_db = %.4f", ideal_db);
        $display("phase_deg = %.3f", phase_deg);
        $display("out_min_v = %.4f", out_min);
        $display("out_max_v = %.4f", out_max);
        $display("chop_periods = %0d", c1_rises);
        if (gain_db - ideal_db > GAIN_TOL_DB || ideal_db - gain_db > GAIN_TOL_DB)
            fail("gain away from 20 log10(Cin / Cfb)");
        if (phase_deg > PHASE_TOL_DEG || phase_deg < -PHASE_TOL_DEG) fail("phase away from 0");
        if (out_min < RAIL_MARGIN || out_max > vdd - RAIL_MARGIN) fail("output at a rail");
        n_chop = (tstop * 1.0e9 - T_RST_NS) / T_CHOP_NS;
        if (c1_rises < n_chop - 1.0 || c1_rises > n_chop + 1.0) fail("chopper period");
        // RS: 384 clocks after the release, seen within a model step
        $display("rs_fall_us = %.4f", (rs_fall_ns - T_RST_NS) * 1.0e-3);
        if (rs_fall_ns < 0.0 || rs_fall_ns - T_RST_NS > 384.0 * T_CLK_NS + u_model.DT_NS
            || rs_fall_ns - T_RST_NS < 383.0 * T_CLK_NS) fail("RS fall");
        $display("failures = %0d", failures);
        $display("tb_sprquad: checked to %g s", tstop);
    endtask

    // The record, `time vid vod vs qs rs` in SI units as meas/waves.py's read_wrdata reads: vs
    // and qs the summing nodes' differential voltage and charge. Every plusarg but +check and
    // +vs0 is required.
    initial begin
        check = $test$plusargs("check");
        if ($test$plusargs("vs0=")) vs0 = plusarg_real("vs0", 0);
        vdd   = plusarg_real("vdd", 1);
        vsig  = plusarg_real("vsig", 0);
        fsig  = plusarg_real("fsig", 1);
        tstop = plusarg_real("tstop", 1);
        tstep = plusarg_real("tstep", 1);
        if (tstep > tstop) $fatal(1, "tb_sprquad: tstep %g s exceeds tstop %g s", tstep, tstop);
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "tb_sprquad: give +out=FILE");
        fd = $fopen(out_name, "w");
        if (fd == 0) $fatal(1, "tb_sprquad: cannot write %s", out_name);
        $fwrite(fd, "time vid vod vs qs rs\n");
        fit_t0 = tstop - $floor(fsig * tstop / 2.0) / fsig;
        if (check && fit_t0 >= tstop) $fatal(1, "tb_sprquad: +check needs a whole period of fsig in the record's second half");
        if (check && vsig <= 0.0) $fatal(1, "tb_sprquad: +check needs +vsig > 0");
        out_min = vdd;
        out_max = 0.0;
        for (longint k = 0; k * tstep <= tstop * (1.0 + 1.0e-12); k++) begin
            #((k * tstep * 1.0e9) - $realtime);
            $fwrite(fd, "%.12e %.12e %.12e %.12e %.12e %0d\n", k * tstep,
                    vsig * $sin(2.0 * PI * fsig * k * tstep), outp - outn, u_model.v_s,
                    u_model.q_isl, rs);
            if (check)
                check_sample(k * tstep, $sin(2.0 * PI * fsig * k * tstep), $cos(2.0 * PI * fsig * k * tstep));
        end
        $fclose(fd);
        if (check) check_report();
        $finish;
    end

endmodule
