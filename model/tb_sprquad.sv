`timescale 1ns/1fs
// tb_sprquad: the real-number model of sprquad (model/sprquad.sv) driven as the transistor
// benches drive the amplifier (benches/fixture.inc, clock.inc): the phases from the real clock
// generator (rtl/clkgen.sv) on a 6.4 MHz clock, RST_N low from t = 0 until T_RST = 1 us (clock.inc's
// t_rst), and vid = vsig sin(2 pi fsig t) at the input pins around the bridge's 0.5 V
// (inp = 0.5 + vid/2, inn = 0.5 - vid/2). Writes `time vid vod` (a header line, then one sample
// a line, SI units) every tstep from 0 to tstop, as meas/waves.py's read_wrdata reads.
// Plusargs, each required: +params=FILE (the model's), +vdd=V, +vsig=V (peak), +fsig=Hz,
// +tstop=s, +tstep=s, +out=FILE. A missing or garbled one is $fatal.
// Build: make build/model/Vtb_sprquad (Verilator --binary --timing).

module tb_sprquad;
    localparam real T_CLK_NS = 1.0e9 / 6.4e6;  // 156.25 ns
    localparam real T_RST_NS = 1000.0;          // RST_N released at 1 us, as in clock.inc
    localparam real VCM = 0.5;                   // the bridge's outputs: 1.0 V / 2
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic c1, c2, q1, q2;
    real  inp, inn, outp, outn, vdd;
    real  vsig, fsig, tstop, tstep, vid;
    string out_name;
    int   fd;

    clkgen u_clkgen (.clk(clk), .rst_n(rst_n), .c1(c1), .c2(c2), .q1(q1), .q2(q2));
    sprquad u_model (.inp(inp), .inn(inn), .vdd(vdd), .c1(c1), .c2(c2), .q1(q1), .q2(q2),
                     .outp(outp), .outn(outn));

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

    // reset, released at T_RST
    initial begin
        rst_n = 1'b0;
        #(T_RST_NS);
        rst_n = 1'b1;
    end

    // the input, every model step (on the whole steps; the model reads half a step later)
    initial begin
        #0;
        forever begin
            vid = vsig * $sin(2.0 * PI * fsig * $realtime * 1.0e-9);
            inp = VCM + vid / 2.0;
            inn = VCM - vid / 2.0;
            #(u_model.DT_NS);
        end
    end

    // the record
    initial begin
        vdd   = plusarg_real("vdd", 1);
        vsig  = plusarg_real("vsig", 0);
        fsig  = plusarg_real("fsig", 1);
        tstop = plusarg_real("tstop", 1);
        tstep = plusarg_real("tstep", 1);
        if (tstep > tstop) $fatal(1, "tb_sprquad: tstep %g s exceeds tstop %g s", tstep, tstop);
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "tb_sprquad: give +out=FILE");
        fd = $fopen(out_name, "w");
        if (fd == 0) $fatal(1, "tb_sprquad: cannot write %s", out_name);
        $fwrite(fd, "time vid vod\n");
        for (longint k = 0; k * tstep <= tstop * (1.0 + 1.0e-12); k++) begin
            #((k * tstep * 1.0e9) - $realtime);
            $fwrite(fd, "%.12e %.12e %.12e\n", k * tstep, vsig * $sin(2.0 * PI * fsig * k * tstep),
                    outp - outn);
        end
        $fclose(fd);
        $finish;
    end

endmodule
