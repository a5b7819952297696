`timescale 1ns/1fs
// Real-number model of sprquad, its parameters from the block runs at a corner.

module sprquad #(
    parameter real DT_NS = 1.0e9 / 6.4e6 / 16.0  // internal step: 1/16 of the clock, 9.766 ns
) (
    input  real  inp,   // input pins (the bridge side of CH_IN)
    input  real  inn,
    input  real  vdd,   // supply: output common mode vdd/2, outputs clipped to 0..vdd
    input  logic c1,    // chopper phase 1 (rtl/clkgen.sv)
    input  logic c2,    // chopper phase 2
    input  logic q1,    // quad phase 1
    input  logic q2,    // quad phase 2
    input  logic rs,    // fast start: each summing node also leaks to VCMI through r_rs
    input  real  vs0,   // summing nodes' differential voltage at the first step
    output real  outp,
    output real  outn
);
    localparam real PI = 3.14159265358979323846;
    localparam real DT = DT_NS * 1.0e-9;  // the step in seconds

    // ---- PARAMETERS ----
    // From +params=FILE, written by meas/model_bench.py: `name = value` a line, SI units.
    // Their values at typ, each with its run: doc/model_records.md.
    localparam int NPAR = 24;
    string pname[NPAR] = '{"cin", "cfb", "cp_sum", "rb", "r_rs", "rfb", "ron_in", "ron_fb", "a0", "fp",
                           "gm1", "cp_fold", "cp_load",
                           "q_off12_p", "q_off12_n", "q_net12_p", "q_net12_n",
                           "q_off21_p", "q_off21_n", "q_net21_p", "q_net21_n",
                           "vos_in", "vos_qn", "vos_qp"};
    real    pval[NPAR];
    bit     pset[NPAR];

    real cin, cfb, cp_sum, rb, r_rs, r_f, a0, tau_p, gm1, cp_fold, cp_load;
    real q_off12, q_net12, q_off21, q_net21, vos_in, vos_qn, vos_qp;
    // Derived
    real tau_i, k_i, avg_i, ca, cs, tau_f, k_f, avg_f, k_p, g_p, tau_s, k_s, avg_s, cc, q_quad;
    real r_fast, k_s_fast, avg_s_fast;

    // ---- STATE ----
    // Differential, p side less n side: vid = inp - inn, vod = outp - outn, v_s = sp - sn, and a
    // charge q = q_p - q_n, each side carrying Cin, Cfb and Cp_sum
    real q_isl;     // Q: charge of the summing-node island
    real q_f;       // charge on Cfb (summing-node side)
    real q_i;       // charge on Cin, held through the dead time
    real v_ci;      // Cin's driven plates
    real v_s;       // summing nodes
    real vod;       // differential output
    int  mc_prev, mq_prev, mc_last;  // phases at the last step; last closed chopper phase
    bit  ready = 0;

    // ---- HELPERS ----
    // 1 - exp(-x) without the loss of digits at small x
    function automatic real one_minus_exp(real x);
        if (x < 1.0e-6) return x * (1.0 - x / 2.0);
        return 1.0 - $exp(-x);
    endfunction

    // Mean over a step of exp(-t / tau) as a share of its start: (tau / DT) (1 - exp(-DT / tau))
    function automatic real step_mean(real tau);
        if (tau <= 0.0) return 0.0;
        return one_minus_exp(DT / tau) * tau / DT;
    endfunction

    function automatic bit is_space(byte ch);
        return ch == " " || ch == "\t" || ch == "\r" || ch == "\n";
    endfunction

    function automatic string trim(string s);
        int a = 0;
        int b = s.len() - 1;
        while (a <= b && is_space(s[a])) a++;
        while (b >= a && is_space(s[b])) b--;
        return (a > b) ? "" : s.substr(a, b);
    endfunction

    // A number: [+-] digits [. digits] [(e|E) [+-] digits], at least one digit in the mantissa.
    function automatic bit is_number(string s);
        int i = 0;
        int n = s.len();
        int digits = 0;
        if (i < n && (s[i] == "+" || s[i] == "-")) i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            int ed = 0;
            i++;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; ed++; end
            if (ed == 0) return 0;
        end
        return i == n;
    endfunction

    function automatic bit is_name(string s);
        if (s.len() == 0) return 0;
        for (int i = 0; i < s.len(); i++)
            if (!((s[i] >= "a" && s[i] <= "z") || (s[i] >= "0" && s[i] <= "9") || s[i] == "_"))
                return 0;
        return 1;
    endfunction

    function automatic real par(string name);
        for (int k = 0; k < NPAR; k++) if (pname[k] == name) return pval[k];
        $fatal(1, "sprquad model: internal: no parameter %s", name);
        return 0.0;
    endfunction

    task automatic read_params();
        string fname, line, body, name, value;
        int fd, lineno, eq, k, found;
        real v;
        if (!$value$plusargs("params=%s", fname))
            $fatal(1, "sprquad model: no parameter file: give +params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "sprquad model: %s: cannot open the parameter file", fname);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            body = line;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin body = (i == 0) ? "" : line.substr(0, i - 1); break; end
            body = trim(body);
            if (body.len() == 0) continue;
            eq = -1;
            for (int i = 0; i < body.len(); i++)
                if (body[i] == "=") begin
                    if (eq >= 0) $fatal(1, "sprquad model: %s:%0d: two '=' in '%s'", fname, lineno, body);
                    eq = i;
                end
            if (eq <= 0 || eq == body.len() - 1)
                $fatal(1, "sprquad model: %s:%0d: not 'name = value': '%s'", fname, lineno, body);
            name = trim(body.substr(0, eq - 1));
            value = trim(body.substr(eq + 1, body.len() - 1));
            if (!is_name(name))
                $fatal(1, "sprquad model: %s:%0d: bad name '%s'", fname, lineno, name);
            if (!is_number(value))
                $fatal(1, "sprquad model: %s:%0d: %s: not a number: '%s'", fname, lineno, name, value);
            v = value.atoreal();
            if (v != v || v > 1.0e300 || v < -1.0e300)
                $fatal(1, "sprquad model: %s:%0d: %s: not a finite number: '%s'", fname, lineno, name, value);
            found = -1;
            for (k = 0; k < NPAR; k++) if (pname[k] == name) found = k;
            if (found < 0)
                $fatal(1, "sprquad model: %s:%0d: unknown name '%s'", fname, lineno, name);
            if (pset[found])
                $fatal(1, "sprquad model: %s:%0d: %s given twice", fname, lineno, name);
            pval[found] = v;
            pset[found] = 1;
        end
        $fclose(fd);
        for (k = 0; k < NPAR; k++)
            if (!pset[k]) $fatal(1, "sprquad model: %s: no value for '%s'", fname, pname[k]);
    endtask

    task automatic setup();
        read_params();
        cin     = par("cin");      // Cin, each side (cnet alone, .ac)
        cfb     = par("cfb");      // Cfb, each side
        // Cp_sum: the rest of a summing node, OTA input included, Cfb / beta - Cin - Cfb (beta from
        // the amplifier held in one phase, .ac)
        cp_sum  = par("cp_sum");
        rb      = par("rb");       // Rb to VCMI (cnet alone)
        r_rs    = par("r_rs");     // sreset's path to VCMI while RS is high (sreset alone)
        // R_f = Rfb with Cfb's plate parasitics (Re of 1 / Y(fp -> sp)) + CH_FB's Ron at VDD/2
        r_f     = par("rfb") + par("ron_fb");
        // OTA: vod / (sp - sn) of the amplifier held in one phase (.ac), tau_p = 1 / (2 pi f_p)
        a0      = par("a0");
        tau_p   = 1.0 / (2.0 * PI * par("fp"));
        gm1     = par("gm1");      // input pair's gm, a replica ota_in at the amplifier's bias
        // All C on a fold node and on a load node (held amplifier, Im(Y)/w at 100 MHz)
        cp_fold = par("cp_fold");
        cp_load = par("cp_load");
        // Charge into the summing nodes at each swap, from virtual grounds (chop_tg x 2, drv_ch,
        // cnet): q_off from the opening edge to mid dead time, q_net what stays after the next
        // phase has settled
        q_off12 = par("q_off12_p") - par("q_off12_n");
        q_net12 = par("q_net12_p") - par("q_net12_n");
        q_off21 = par("q_off21_p") - par("q_off21_n");
        q_net21 = par("q_net21_p") - par("q_net21_n");
        // Offsets of the input pair and of each quad pair, signed to add: positive moves vod up
        vos_in  = par("vos_in");
        vos_qn  = par("vos_qn");
        vos_qp  = par("vos_qp");
        // Ranges the equations need
        if (cin <= 0.0 || cfb <= 0.0) $fatal(1, "sprquad model: cin and cfb must be > 0");
        if (cp_sum < 0.0 || cp_fold < 0.0 || cp_load < 0.0)
            $fatal(1, "sprquad model: cp_sum, cp_fold, cp_load must be >= 0");
        if (par("rfb") < 0.0 || par("ron_fb") < 0.0 || par("ron_in") < 0.0)
            $fatal(1, "sprquad model: rfb, ron_in and ron_fb must be >= 0");
        if (a0 <= 0.0 || par("fp") <= 0.0 || gm1 <= 0.0)
            $fatal(1, "sprquad model: a0, fp and gm1 must be > 0");
        // Rb's leak is an explicit step on Q. With RS high the time constant must span 100
        // steps, so the step reads it within about 0.5%.
        if (rb * (cin + cfb + cp_sum) < 1000.0 * DT)
            $fatal(1, "sprquad model: rb (Cin + Cfb + Cp_sum) = %g s is under 1000 steps", rb * (cin + cfb + cp_sum));
        if (r_rs <= 0.0) $fatal(1, "sprquad model: r_rs must be > 0");
        r_fast = rb * r_rs / (rb + r_rs);
        if (r_fast * (cin + cfb + cp_sum) < 100.0 * DT)
            $fatal(1, "sprquad model: (r_rs || rb) (Cin + Cfb + Cp_sum) = %g s is under 100 steps",
                   r_fast * (cin + cfb + cp_sum));
        if (cp_sum == 0.0 && (q_off12 != 0.0 || q_off21 != 0.0))
            $fatal(1, "sprquad model: a swap's charge needs cp_sum > 0 to land on");
        // The loop sees one step of delay: stable while 2 pi GBW DT beta << 2 (beta ~ 1/120)
        if (a0 / tau_p * DT * cfb / (cin + cfb + cp_sum) > 0.5)
            $fatal(1, "sprquad model: GBW too high for the step (2 pi GBW DT beta > 0.5)");
        // Input plates: tau_i = Ron_in Cin (CH_IN at 0.5 V). Their approach also depends on Cp_sum,
        // but its area, all that the loop reads, is Ron_in Cin. The bench's 1 kOhm bridge adds
        // alike to tau_i and to the pins' mean, so against the pins the model leaves it out.
        tau_i  = par("ron_in") * cin;
        k_i    = (tau_i > 0.0) ? $exp(-DT / tau_i) : 0.0;
        avg_i  = step_mean(tau_i);
        // Cfb: tau_f = R_f Cs, Cs = Cfb Ca / (Ca + Cfb), Ca = Cin + Cp_sum
        ca     = cin + cp_sum;
        cs     = cfb * ca / (ca + cfb);
        tau_f  = r_f * cs;
        k_f    = (tau_f > 0.0) ? $exp(-DT / tau_f) : 0.0;
        avg_f  = step_mean(tau_f);
        g_p    = one_minus_exp(DT / tau_p);
        k_p    = 1.0 - g_p;
        tau_s  = rb * cp_sum;  // dead time: Cp_sum alone through Rb
        k_s    = (tau_s > 0.0) ? $exp(-DT / tau_s) : 0.0;
        avg_s  = step_mean(tau_s);
        // The same with RS high: r_rs || Rb
        k_s_fast   = (cp_sum > 0.0) ? $exp(-DT / (r_fast * cp_sum)) : 0.0;
        avg_s_fast = step_mean(r_fast * cp_sum);
        // Second stage: Cc = gm1 tau_p / A0, so gm1 / Cc = 2 pi GBW
        cc     = gm1 * tau_p / a0;
        // Quad edge, indirect term (Darabi and Abidi, "Noise in RF-CMOS mixers: a simple physical
        // model", IEEE JSSC, Jan. 2000): each switched node steps by its pair's Vos and moves
        // q = 2 (Cp_fold vos_qn + Cp_load vos_qp) into the first-stage output, the same sign at
        // both edges: 4 f_chop Cp Vos of DC current
        q_quad = 2.0 * (cp_fold * vos_qn + cp_load * vos_qp);
        // Start discharged, in the phase that the reset holds (c1 = q1 = 1)
        q_isl = 0.0; q_f = 0.0; q_i = 0.0; v_ci = 0.0; v_s = 0.0; vod = 0.0;
        mc_prev = 1; mq_prev = 1; mc_last = 1;
    endtask

    // Summing nodes at vs0 and every other node at 0: Cfb's plate and Cin's driven plates are
    // at 0, so Q = (Cin + Cfb + Cp_sum) vs0 and q_f = Cfb vs0
    task automatic start_from(real v);
        v_s   = v;
        q_f   = cfb * v;
        q_isl = (cin + cfb + cp_sum) * v;
    endtask

    // ---- ONE STEP ----
    // Exact exponentials for v_ci, q_f, v_s in the dead time and vod, each driven by the others'
    // values at the step's start or their exact mean over the step
    task automatic step();
        int mc, mq;
        real vid, v_ci_inf, v_ci_mean, q_inf, q_f_mean, v_s_mean, x, r_leak, k_leak, avg_leak;
        if (c1 && c2) $fatal(1, "sprquad model: c1 and c2 high together at %0t", $realtime);
        // m_c = +1 in c1, -1 in c2, 0 in the dead time; m_q = +1 in q1, -1 in q2. Phase 1 is
        // straight through CH_IN and the quads, and CH_FB takes outn onto sp (the loop inverts);
        // phase 2 crosses all three, so m_c m_q = +1 whenever the loop is closed.
        mc = c1 ? 1 : (c2 ? -1 : 0);
        mq = (q1 && !q2) ? 1 : ((q2 && !q1) ? -1 : 0);
        vid = inp - inn;
        // Leak of the summing nodes to VCMI: Rb, and r_rs beside it while RS is high
        r_leak   = rs ? r_fast : rb;
        k_leak   = rs ? k_s_fast : k_s;
        avg_leak = rs ? avg_s_fast : avg_s;

        // Events, at the first step in the new phase
        if (mc == 0 && mc_prev != 0) begin
            // Chopper opens: q_i = Cin (v_s - v_ci) holds, and q_off lands on the floating
            // island (the next phase's plates take it back)
            q_i = cin * (v_s - v_ci);
            q_i = q_i - ((mc_prev > 0) ? q_off12 : q_off21);
        end
        if (mc != 0 && mc_prev == 0) begin
            // Chopper closes: q_net stays in Q
            if (mc != mc_last) q_isl = q_isl + ((mc_last > 0) ? q_net12 : q_net21);
            mc_last = mc;
        end
        if (mq != mq_prev && mq != 0 && mq_prev != 0) begin
            // Quad edge: vod += q / Cc
            vod = vod + q_quad / cc;
        end

        if (mc != 0) begin
            // Closed phase: v_ci -> m_c vid (tau_i); q_f -> Cs ((Q + Cin v_ci) / Ca + m_c vod)
            // (tau_f), from i_f = (-m_c vod - v_cf) / R_f into Cfb's plate;
            // v_s = (Q - q_f + Cin v_ci) / Ca; dQ/dt = -v_s / Rb (r_rs || Rb with RS high).
            // Unequal R_f Cfb and Ron_in Cin read as a gain of 1 + 4 f_chop (R_f Cfb - Ron_in Cin).
            v_ci_inf = mc * vid;
            v_ci_mean = v_ci_inf + (v_ci - v_ci_inf) * avg_i;
            v_ci = v_ci_inf + (v_ci - v_ci_inf) * k_i;
            q_inf = cs * ((q_isl + cin * v_ci_mean) / ca + mc * vod);
            q_f_mean = q_inf + (q_f - q_inf) * avg_f;
            q_f = q_inf + (q_f - q_inf) * k_f;
            v_s_mean = (q_isl - q_f_mean + cin * v_ci_mean) / ca;
            q_isl = q_isl - v_s_mean * DT / r_leak;
            v_s = (q_isl - q_f + cin * v_ci) / ca;
        end else begin
            // Dead time: q_i and q_f hold, Cp_sum v_s = Q - q_i - q_f leaks through Rb (tau_s)
            x = q_isl - q_i - q_f;  // = Cp_sum v_s
            v_s_mean = (cp_sum > 0.0) ? x * avg_leak / cp_sum : 0.0;
            x = x * k_leak;
            q_isl = q_i + q_f + x;
            v_s = (cp_sum > 0.0) ? x / cp_sum : 0.0;
            v_ci = v_s - q_i / cin;  // the floating plates ride on the summing nodes
        end

        // OTA, its input commutated by the quads: tau_p dvod/dt = A0 m_q (v_s + vos_in) - vod
        vod = vod * k_p + a0 * mq * (v_s_mean + vos_in) * g_p;
        if (vod > vdd) vod = vdd;
        if (vod < -vdd) vod = -vdd;

        mc_prev = mc;
        mq_prev = mq;
    endtask

    function automatic real clip(real v, real lo, real hi);
        return (v < lo) ? lo : ((v > hi) ? hi : v);
    endfunction

    initial begin
        setup();
        ready = 1;
        // Half a step off the clock's grid, so that a step never meets a phase edge
        #(DT_NS / 2.0);
        start_from(vs0);
        forever begin
            step();
            #(DT_NS);
        end
    end

    // outp, outn = vdd/2 +- vod/2, each clipped to 0..vdd
    assign outp = ready ? clip(vdd / 2.0 + vod / 2.0, 0.0, vdd) : vdd / 2.0;
    assign outn = ready ? clip(vdd / 2.0 - vod / 2.0, 0.0, vdd) : vdd / 2.0;

endmodule
