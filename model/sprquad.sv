`timescale 1ns/1fs
// sprquad: real-number model of the bridge front end (sprquad architecture, Signal path), built
// by Verilator 5 (--binary --timing). The circuit is cells/sprquad.sp; its block runs at a corner
// give every parameter (meas/model_bench.py, the command bench `model` of signoff/sprquad.toml).
//
// ---- Derivation -------------------------------------------------------------------------------
// All quantities are differential, p side less n side: vid = inp - inn, vod = outp - outn,
// v_s = sp - sn (the summing nodes). A charge q "on the summing node" is q_p - q_n, each side
// carrying Cin, Cfb and Cp_sum, so that it moves v_s by q / C.
// Phases: m_c = +1 while c1 is high, -1 while c2 is high, 0 in the dead time (both low);
// m_q = +1 while q1 is high, -1 while q2 is high. Sign conventions of cells/sprquad.sp: in phase 1
// CH_IN is straight (sp sees inp through Cin), the quads are straight (fa -> o1p: sp up, o1p
// down, outp up), and CH_FB takes outn on its a_p side, so sp sees outn through Cfb: the loop
// is inverting. Phase 2 crosses all three, so m_c m_q = +1 whenever the loop is closed.
//
// 1. Input chopper. Cin's driven plates v_ci follow m_c vid through CH_IN's Ron_in (the gate at
//    the bridge's 0.5 V). They are taken to relax as exp(-t / tau_i), tau_i = Ron_in Cin: the
//    network's own approach depends on Cp_sum, but the area under it, which is all that the loop
//    reads (3), is Ron_in Cin whatever the rest (the integral of v_ci's approach through a
//    resistor R into a capacitor C is R C times its step).
// 2. Feedback chopper. Cfb's plate v_cf is driven towards -m_c vod through R_f = Rfb + Ron_fb
//    (CH_FB's gate at VDD/2), into Cfb in series with Cin + Cp_sum:
//        i_f = (-m_c vod - v_cf) / R_f   (into the plate)
// 3. Summing node. Its island (the sp sides of Cin and Cfb, and Cp_sum) holds the charge
//        Q = Cin (v_s - v_ci) + Cfb (v_s - v_cf) + Cp_sum v_s,
//    which changes only by Rb's leak to VCMI, dQ/dt = -v_s / Rb, and by the charge that a chopper
//    swap leaves on it. With q_f = Cfb (v_s - v_cf) the charge on Cfb and Ca = Cin + Cp_sum:
//        v_s = (Q - q_f + Cin v_ci) / Ca,      dq_f/dt = -i_f.
//    Differentiated at constant Q this is the charge balance
//        (Cin + Cfb + Cp_sum) dv_s = Cin dv_ci + Cfb dv_cf.
//    Eliminating v_cf = v_s - q_f / Cfb: q_f relaxes with tau_f = R_f Cs, Cs = Cfb Ca / (Ca + Cfb),
//    towards q_f_inf = Cs ((Q + Cin v_ci) / Ca + m_c vod). While the plates settle, v_s carries a
//    spike whose area, from the island's charge, is (2 Cin vid / Ctot)(R_f Cfb - Ron_in Cin) at
//    each swap; the loop reads it as a gain of 1 + 4 f_chop (R_f Cfb - Ron_in Cin) (design review
//    R3, the reason for Rfb). The transistor bench's source, the bridge's 1 kOhm, adds 1 kOhm Cin
//    to the input's time constant, and the same 4 f_chop 1 kOhm Cin to the drop of the pins' mean
//    (the input's switched charge through it), so that against the pins both read alike.
// 4. Dead time (m_c = 0): both choppers are open and no charge moves through Cin or Cfb: their
//    charges q_i = Cin (v_s - v_ci) and q_f hold, and the island's rest, Cp_sum v_s = Q - q_i - q_f,
//    leaks through Rb with tau_s = Rb Cp_sum.
// 5. Chopper swaps. The charge that a swap moves onto the summing node was measured into a
//    virtual ground (block run of chop_tg x 2, drv_ch and cnet): q_off, from the opening edge to the
//    middle of the dead time, sits on the island while it floats (it enters q_i, so the next
//    phase's plates take it back), and q_net, left after the next phase has settled, stays in Q.
//    Each for the swap 1 -> 2 (c1 falls, c2 rises) and 2 -> 1, each from its two sides: q = q_p - q_n.
// 6. OTA. One pole, from the summing-node difference to the output (held-phase .ac of the
//    amplifier: vod / (sp - sn)), its input commutated by the quads: the input pair's current,
//    offset vos_in included, is multiplied by m_q, so the quads demodulate at their edges, which
//    sit inside the chopper's dead time:
//        tau_p dvod/dt = A0 m_q (v_s + vos_in) - vod,        tau_p = 1 / (2 pi f_p).
//    The second stage integrates the first stage's current on Cc = gm1 tau_p / A0 (so that
//    gm1 / Cc = A0 / tau_p = 2 pi GBW): a charge q into the first-stage output moves vod by q / Cc.
// 7. Quads (the indirect term of the switching-pair model: Darabi and Abidi, "Noise in RF-CMOS
//    mixers: a simple physical model", IEEE JSSC, Jan. 2000). At each quad edge the switched node
//    steps by its pair's Vos: the charge 2 (Cp_fold vos_qn + Cp_load vos_qp) moves into the
//    first-stage output, with one sign at both edges, so it adds up to 4 f_chop Cp Vos of DC
//    current: a residual offset, and a step at every quad edge. vos_qn (vos_qp) is the Vos of each
//    of the quad's two pairs, taken with the signs that add; positive moves vod positive.
// 8. Outputs: outp = vdd/2 + vod/2, outn = vdd/2 - vod/2, each clipped to 0..vdd (|vod| <= vdd).
//
// Updates: a fixed step DT (a parameter, 1/16 of the 6.4 MHz clock), the inputs held over a step.
// Exact exponentials for v_ci (tau_i), q_f (tau_f), v_s in the dead time (tau_s) and vod (tau_p),
// each driven by the others' values at the step's start or their exact mean over the step; the
// loop therefore sees one step of delay, stable while 2 pi GBW DT beta << 2 (beta ~ 1/120; the
// model stops above 0.5). Rb's leak is an explicit step on Q: its time constant
// Rb (Cin + Cfb + Cp_sum) is checked to exceed 1000 steps.
// Events (swaps, quad edges) are taken at the first step that sees the new phase.
//
// ---- Parameters -------------------------------------------------------------------------------
// Read at run time from the file named by +params=FILE: one `name = value` a line, SI units,
// '#' starts a comment. A missing file, a missing, repeated or unknown name, or a value that is
// not a finite number is $fatal. The command bench writes the file from its block runs (the run
// of each is in meas/model_bench.py):
//   cin, cfb      F    Cin and Cfb, each side (cnet alone, .ac)
//   cp_sum        F    the rest of a summing node's capacitance, OTA input included:
//                      Cfb / beta - Cin - Cfb, beta from the amplifier's held-phase .ac
//   rb            Ohm  Rb (cnet alone)
//   rfb           Ohm  Rfb with Cfb's plate parasitics (cnet alone: Re of 1 / Y(fp -> sp))
//   ron_in, ron_fb Ohm CH_IN's gate at 0.5 V, CH_FB's at VDD/2 (chop_tg alone)
//   a0, fp        -, Hz the OTA's low-frequency gain and pole, vod / (sp - sn) (held-phase .ac)
// Their values at typ, each with its run: doc/model_records.md (make model).
//   gm1           S    the input pair's gm (a replica ota_in on the held amplifier's bias nets,
//                      its nodes at the amplifier's operating point)
//   cp_fold, cp_load F all capacitance on a fold node and on a load node (the held amplifier:
//                      Im(Y)/w at 100 MHz, quads, ota_in and the assembly's wires together)
//   q_off12_p, q_off12_n, q_net12_p, q_net12_n, q_off21_p, q_off21_n, q_net21_p, q_net21_n  C
//                      charge into each summing node at the swap 1 -> 2 and 2 -> 1 (see 5)
//   vos_in, vos_qn, vos_qp  V  offsets of the input pair and of the quads (0 from the bench)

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
    output real  outp,
    output real  outn
);
    localparam real PI = 3.14159265358979323846;
    localparam real DT = DT_NS * 1.0e-9;  // the step in seconds

    // ---- parameters from the file ----
    localparam int NPAR = 23;
    string pname[NPAR] = '{"cin", "cfb", "cp_sum", "rb", "rfb", "ron_in", "ron_fb", "a0", "fp", "gm1",
                           "cp_fold", "cp_load",
                           "q_off12_p", "q_off12_n", "q_net12_p", "q_net12_n",
                           "q_off21_p", "q_off21_n", "q_net21_p", "q_net21_n",
                           "vos_in", "vos_qn", "vos_qp"};
    real    pval[NPAR];
    bit     pset[NPAR];

    real cin, cfb, cp_sum, rb, r_f, a0, tau_p, gm1, cp_fold, cp_load;
    real q_off12, q_net12, q_off21, q_net21, vos_in, vos_qn, vos_qp;
    // derived
    real tau_i, k_i, avg_i, ca, cs, tau_f, k_f, avg_f, k_p, g_p, tau_s, k_s, avg_s, cc, q_quad;

    // ---- state ----
    real q_isl;     // Q: charge of the summing-node island
    real q_f;       // charge on Cfb (summing-node side)
    real q_i;       // charge on Cin, held through the dead time
    real v_ci;      // Cin's driven plates
    real v_s;       // summing nodes
    real vod;       // differential output
    int  mc_prev, mq_prev, mc_last;  // phases at the last step; last closed chopper phase
    bit  ready = 0;

    // ---- helpers ----
    // 1 - exp(-x) without the loss of digits at small x
    function automatic real one_minus_exp(real x);
        if (x < 1.0e-6) return x * (1.0 - x / 2.0);
        return 1.0 - $exp(-x);
    endfunction

    // mean over one step of a quantity that relaxes as exp(-t / tau), as a share of its start:
    // (tau / DT) (1 - exp(-DT / tau)); 0 for tau = 0, 1 for tau = infinity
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
        cin     = par("cin");
        cfb     = par("cfb");
        cp_sum  = par("cp_sum");
        rb      = par("rb");
        r_f     = par("rfb") + par("ron_fb");
        a0      = par("a0");
        tau_p   = 1.0 / (2.0 * PI * par("fp"));
        gm1     = par("gm1");
        cp_fold = par("cp_fold");
        cp_load = par("cp_load");
        q_off12 = par("q_off12_p") - par("q_off12_n");
        q_net12 = par("q_net12_p") - par("q_net12_n");
        q_off21 = par("q_off21_p") - par("q_off21_n");
        q_net21 = par("q_net21_p") - par("q_net21_n");
        vos_in  = par("vos_in");
        vos_qn  = par("vos_qn");
        vos_qp  = par("vos_qp");
        // ranges: what the equations need
        if (cin <= 0.0 || cfb <= 0.0) $fatal(1, "sprquad model: cin and cfb must be > 0");
        if (cp_sum < 0.0 || cp_fold < 0.0 || cp_load < 0.0)
            $fatal(1, "sprquad model: cp_sum, cp_fold, cp_load must be >= 0");
        if (par("rfb") < 0.0 || par("ron_fb") < 0.0 || par("ron_in") < 0.0)
            $fatal(1, "sprquad model: rfb, ron_in and ron_fb must be >= 0");
        if (a0 <= 0.0 || par("fp") <= 0.0 || gm1 <= 0.0)
            $fatal(1, "sprquad model: a0, fp and gm1 must be > 0");
        if (rb * (cin + cfb + cp_sum) < 1000.0 * DT)
            $fatal(1, "sprquad model: rb (Cin + Cfb + Cp_sum) = %g s is under 1000 steps", rb * (cin + cfb + cp_sum));
        if (cp_sum == 0.0 && (q_off12 != 0.0 || q_off21 != 0.0))
            $fatal(1, "sprquad model: a swap's charge needs cp_sum > 0 to land on");
        if (a0 / tau_p * DT * cfb / (cin + cfb + cp_sum) > 0.5)
            $fatal(1, "sprquad model: GBW too high for the step (2 pi GBW DT beta > 0.5)");
        // derived constants
        tau_i  = par("ron_in") * cin;
        k_i    = (tau_i > 0.0) ? $exp(-DT / tau_i) : 0.0;
        avg_i  = step_mean(tau_i);
        ca     = cin + cp_sum;
        cs     = cfb * ca / (ca + cfb);
        tau_f  = r_f * cs;
        k_f    = (tau_f > 0.0) ? $exp(-DT / tau_f) : 0.0;
        avg_f  = step_mean(tau_f);
        g_p    = one_minus_exp(DT / tau_p);
        k_p    = 1.0 - g_p;
        tau_s  = rb * cp_sum;
        k_s    = (tau_s > 0.0) ? $exp(-DT / tau_s) : 0.0;
        avg_s  = step_mean(tau_s);
        cc     = gm1 * tau_p / a0;
        q_quad = 2.0 * (cp_fold * vos_qn + cp_load * vos_qp);
        // start: everything discharged, in the phase that the reset holds (c1 = q1 = 1)
        q_isl = 0.0; q_f = 0.0; q_i = 0.0; v_ci = 0.0; v_s = 0.0; vod = 0.0;
        mc_prev = 1; mq_prev = 1; mc_last = 1;
    endtask

    // ---- one step ----
    task automatic step();
        int mc, mq;
        real vid, v_ci_inf, v_ci_mean, q_inf, q_f_mean, v_s_mean, x;
        if (c1 && c2) $fatal(1, "sprquad model: c1 and c2 high together at %0t", $realtime);
        mc = c1 ? 1 : (c2 ? -1 : 0);
        mq = (q1 && !q2) ? 1 : ((q2 && !q1) ? -1 : 0);
        vid = inp - inn;

        // events, at the first step in the new phase
        if (mc == 0 && mc_prev != 0) begin
            // a chopper opens: Cin's charge holds; the swap's charge lands on the floating island
            q_i = cin * (v_s - v_ci);
            q_i = q_i - ((mc_prev > 0) ? q_off12 : q_off21);
        end
        if (mc != 0 && mc_prev == 0) begin
            // a chopper closes: what the swap leaves stays on the island
            if (mc != mc_last) q_isl = q_isl + ((mc_last > 0) ? q_net12 : q_net21);
            mc_last = mc;
        end
        if (mq != mq_prev && mq != 0 && mq_prev != 0) begin
            // quad edge: the switched nodes step by the pairs' Vos (indirect term)
            vod = vod + q_quad / cc;
        end

        if (mc != 0) begin
            // closed phase: plates towards m_c vid through Ron_in, Cfb charging through R_f
            v_ci_inf = mc * vid;
            v_ci_mean = v_ci_inf + (v_ci - v_ci_inf) * avg_i;
            v_ci = v_ci_inf + (v_ci - v_ci_inf) * k_i;
            q_inf = cs * ((q_isl + cin * v_ci_mean) / ca + mc * vod);
            q_f_mean = q_inf + (q_f - q_inf) * avg_f;
            q_f = q_inf + (q_f - q_inf) * k_f;
            v_s_mean = (q_isl - q_f_mean + cin * v_ci_mean) / ca;
            q_isl = q_isl - v_s_mean * DT / rb;
            v_s = (q_isl - q_f + cin * v_ci) / ca;
        end else begin
            // dead time: only Cp_sum's share moves, leaking through Rb
            x = q_isl - q_i - q_f;  // = Cp_sum v_s
            v_s_mean = (cp_sum > 0.0) ? x * avg_s / cp_sum : 0.0;
            x = x * k_s;
            q_isl = q_i + q_f + x;
            v_s = (cp_sum > 0.0) ? x / cp_sum : 0.0;
            v_ci = v_s - q_i / cin;  // the floating plates ride on the summing nodes
        end

        // OTA: one pole, its input commutated by the quads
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
        // half a step off the clock's grid, so that a step never meets a phase edge
        #(DT_NS / 2.0);
        forever begin
            step();
            #(DT_NS);
        end
    end

    assign outp = ready ? clip(vdd / 2.0 + vod / 2.0, 0.0, vdd) : vdd / 2.0;
    assign outn = ready ? clip(vdd / 2.0 - vod / 2.0, 0.0, vdd) : vdd / 2.0;

endmodule
