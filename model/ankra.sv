// Real-number model of ANKRA, the 3.1 to 7 GHz distributed LNA, as a complex envelope at one carrier.
`timescale 1ns / 1ps

module ankra #(
    parameter string  PARAMS      = "ankra_model.txt",   // or +ankra_params=FILE
    parameter integer SEED        = 1,
    parameter real    NOISE_BW_HZ = 0.0          // 0: noiseless
) (
    input  real  rfin_re,                        // incident wave at RFIN, V peak
    input  real  rfin_im,
    input  real  carrier_hz,
    input  logic en,
    input  logic mode,                           // 1 high gain, 0 low power
    output real  rfout_re,                       // RFOUT across its load, V peak
    output real  rfout_im
);

    // PARAMETER NAMES
    localparam integer F_REF = 0, R_SOURCE = 1, R_LOAD = 2, C_LOAD = 3,
        L_SECTION = 4, L_END = 5, R_S_PER_H = 6, R_P_PER_H = 7,
        L_CHOKE = 8, C_CHOKE = 9,
        C_BLOCK_IN = 10, R_BLOCK_IN = 11, C_BLOCK_OUT = 12, R_BLOCK_OUT = 13,
        C_G0 = 14, C_GTAP = 15, C_G4 = 16, C_D0 = 17, C_DTAP = 18, C_D4 = 19,
        R_G = 20, R_D = 21, C_TERM_END = 22,
        C_VG = 23, R_VG = 24, C_DTERM = 25, R_DTERM = 26,
        CELL = 27;                               // 8 a state, 3 states
    localparam integer G_IN = 0, C_IN = 1, G_FB = 2, C_FB = 3,
        GM = 4, TAU = 5, G_OUT = 6, C_OUT = 7;
    localparam integer NF_DB = CELL + 24;        // 3 a mode: 3.1, 5, 7 GHz
    localparam integer K3 = NF_DB + 6;           // re, im a mode, per V^2
    localparam integer A_LIM = K3 + 4;           // cubic's range, V, a mode
    localparam integer T_WAKE = A_LIM + 2, T_MODE = T_WAKE + 1, T_OFF = T_WAKE + 2;
    localparam integer NP = T_WAKE + 3;

    localparam integer HG = 0, LP = 1, OFF = 2;
    localparam real K_BOLTZMANN = 1.380649e-23, T0 = 290.0;
    localparam real PI = 3.14159265358979;

    real p [0:NP-1];

    function automatic string param_name(input integer index);
        string states [0:2];
        string fields [0:7];
        states = '{"hg", "lp", "off"};
        fields = '{"g_in", "c_in", "g_fb", "c_fb", "gm", "tau", "g_out", "c_out"};
        if (index >= CELL && index < NF_DB)
            return {"cell_", states[(index - CELL) / 8], "_", fields[(index - CELL) % 8]};
        case (index)
            F_REF:       return "f_ref";
            R_SOURCE:    return "r_source";
            R_LOAD:      return "r_load";
            C_LOAD:      return "c_load";
            L_SECTION:   return "l_section";
            L_END:       return "l_end";
            R_S_PER_H:   return "r_s_per_h";
            R_P_PER_H:   return "r_p_per_h";
            L_CHOKE:     return "l_choke";
            C_CHOKE:     return "c_choke";
            C_BLOCK_IN:  return "c_block_in";
            R_BLOCK_IN:  return "r_block_in";
            C_BLOCK_OUT: return "c_block_out";
            R_BLOCK_OUT: return "r_block_out";
            C_G0:        return "c_g0";
            C_GTAP:      return "c_gtap";
            C_G4:        return "c_g4";
            C_D0:        return "c_d0";
            C_DTAP:      return "c_dtap";
            C_D4:        return "c_d4";
            R_G:         return "r_g";
            R_D:         return "r_d";
            C_TERM_END:  return "c_term_end";
            C_VG:        return "c_vg";
            R_VG:        return "r_vg";
            C_DTERM:     return "c_dterm";
            R_DTERM:     return "r_dterm";
            NF_DB:       return "nf_db_hg_3g1";
            NF_DB + 1:   return "nf_db_hg_5g";
            NF_DB + 2:   return "nf_db_hg_7g";
            NF_DB + 3:   return "nf_db_lp_3g1";
            NF_DB + 4:   return "nf_db_lp_5g";
            NF_DB + 5:   return "nf_db_lp_7g";
            K3:          return "k3_re_hg";
            K3 + 1:      return "k3_im_hg";
            K3 + 2:      return "k3_re_lp";
            K3 + 3:      return "k3_im_lp";
            A_LIM:       return "a_lim_hg";
            A_LIM + 1:   return "a_lim_lp";
            T_WAKE:      return "t_wake";
            T_MODE:      return "t_mode";
            T_OFF:       return "t_off";
        endcase
        return "";
    endfunction

    function automatic integer param_index(input string name);
        for (int i = 0; i < NP; i++)
            if (param_name(i) == name) return i;
        return -1;
    endfunction

    // READ THE PARAMETER FILE
    // Lines of "name value", # comments. Every name must be there once.
    task automatic read_params;
        integer fd, lineno, count, index, fields;
        string path, line, name, value_text, rest;
        real value;
        bit seen [0:NP-1];
        foreach (seen[i]) seen[i] = 0;
        path = PARAMS;
        if ($value$plusargs("ankra_params=%s", path)) ;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ankra: parameter file %s cannot be opened", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            if (count == 0) break;
            lineno++;
            name = "";
            fields = $sscanf(line, "%s %s %s", name, value_text, rest);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields == 3 && rest.substr(0, 0) != "#")
                $fatal(1, "ankra: %s line %0d: more than a name and a value", path, lineno);
            if (fields < 2)
                $fatal(1, "ankra: %s line %0d: %s has no value", path, lineno, name);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "ankra: %s line %0d: unknown parameter %s", path, lineno, name);
            if ($sscanf(value_text, "%f%s", value, rest) != 1 || value != value)
                $fatal(1, "ankra: %s line %0d: %s has a garbled value '%s'", path, lineno, name, value_text);
            if (seen[index])
                $fatal(1, "ankra: %s line %0d: %s given twice", path, lineno, name);
            seen[index] = 1;
            p[index] = value;
        end
        $fclose(fd);
        foreach (seen[i])
            if (!seen[i]) $fatal(1, "ankra: %s has no %s", path, param_name(i));
    endtask

    // COMPLEX ARITHMETIC
    task automatic c_mul(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic c_div(input real ar, ai, br, bi, output real cr, ci);
        real d;
        d = br * br + bi * bi;
        cr = (ar * br + ai * bi) / d;
        ci = (ai * br - ar * bi) / d;
    endtask

    task automatic c_sqrt(input real ar, ai, output real cr, ci);
        real m;
        m = $sqrt(ar * ar + ai * ai);
        cr = $sqrt((m + ar) / 2.0);
        ci = (ai < 0.0 ? -1.0 : 1.0) * $sqrt((m - ar) / 2.0);
    endtask

    // INDUCTOR
    // (R_S + jwL) || R_P, with R_S and R_P in proportion to L
    task automatic inductor(input real l, w, output real zr, zi);
        real sr, si, rp;
        sr = p[R_S_PER_H] * l;
        si = w * l;
        rp = p[R_P_PER_H] * l;
        c_div(sr * rp, si * rp, sr + rp, si, zr, zi);
    endtask

    // NODAL NETWORK
    // rfin 0, gate line g0..g4 1..5, drain line d0..d4 6..10, rfout 11
    localparam integer N = 12, RFIN = 0, G0 = 1, D0 = 6, RFOUT = 11;
    real yr [0:N-1][0:N-1];
    real yi [0:N-1][0:N-1];
    real jr [0:N-1];
    real ji [0:N-1];
    real vr [0:N-1];
    real vi [0:N-1];

    task automatic clear_network;
        for (int a = 0; a < N; a++) begin
            jr[a] = 0.0;
            ji[a] = 0.0;
            for (int b = 0; b < N; b++) begin
                yr[a][b] = 0.0;
                yi[a][b] = 0.0;
            end
        end
    endtask

    task automatic shunt(input integer a, input real gr, gi);
        yr[a][a] += gr;
        yi[a][a] += gi;
    endtask

    task automatic series(input integer a, b, input real gr, gi);
        yr[a][a] += gr;  yi[a][a] += gi;
        yr[b][b] += gr;  yi[b][b] += gi;
        yr[a][b] -= gr;  yi[a][b] -= gi;
        yr[b][a] -= gr;  yi[b][a] -= gi;
    endtask

    task automatic series_z(input integer a, b, input real zr, zi);
        real gr, gi;
        c_div(1.0, 0.0, zr, zi, gr, gi);
        series(a, b, gr, gi);
    endtask

    // capacitor with its series resistance, to ground or between nodes
    task automatic capacitor(input integer a, b, input real c, r, w);
        real gr, gi;
        c_div(1.0, 0.0, r, -1.0 / (w * c), gr, gi);
        if (b < 0) shunt(a, gr, gi);
        else series(a, b, gr, gi);
    endtask

    // LINE SECTION IN IMAGE FORM
    // A pi-section of series Z between two taps of shunt Y, half of each
    // tap's Y in it: cosh(gamma) = 1 + ZY/2, Z_I = sqrt(Z / (Y (1 + ZY/4))).
    // Its Y matrix is coth(gamma)/Z_I on the diagonal, -1/(Z_I sinh(gamma)) off it.
    task automatic image_section(input real zr, zi, ysr, ysi,
                                 output real z_image_r, z_image_i, cosh_r, cosh_i, sinh_r, sinh_i);
        real zy_r, zy_i, cr, ci, br, bi;
        c_mul(zr, zi, ysr, ysi, zy_r, zy_i);
        cosh_r = 1.0 + zy_r / 2.0;
        cosh_i = zy_i / 2.0;
        c_mul(ysr, ysi, 1.0 + zy_r / 4.0, zy_i / 4.0, cr, ci);
        c_div(zr, zi, cr, ci, br, bi);
        c_sqrt(br, bi, z_image_r, z_image_i);
        c_div(zr, zi, z_image_r, z_image_i, sinh_r, sinh_i);    // Z_I sinh = Z
    endtask

    task automatic stamp_section(input integer a, b, input real zr, zi, ysr, ysi);
        real z_image_r, z_image_i, cosh_r, cosh_i, sinh_r, sinh_i, tr, ti, dr, di, or_, oi;
        image_section(zr, zi, ysr, ysi, z_image_r, z_image_i, cosh_r, cosh_i, sinh_r, sinh_i);
        c_mul(z_image_r, z_image_i, sinh_r, sinh_i, tr, ti);
        c_div(cosh_r, cosh_i, tr, ti, dr, di);
        c_div(-1.0, 0.0, tr, ti, or_, oi);
        yr[a][a] += dr;   yi[a][a] += di;
        yr[b][b] += dr;   yi[b][b] += di;
        yr[a][b] += or_;  yi[a][b] += oi;
        yr[b][a] += or_;  yi[b][a] += oi;
    endtask

    // CELL
    // Two-port Y at its line taps, from the values at f_ref: input and
    // feedback conductance rise with f^2, gm carries a delay.
    task automatic cell_y(input integer state, input real f,
                          output real y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i);
        real w, ratio;
        integer base;
        base = CELL + 8 * state;
        w = 2.0 * PI * f;
        ratio = f / p[F_REF];
        y11r = p[base + G_IN] * ratio * ratio;
        y11i = w * p[base + C_IN];
        y12r = p[base + G_FB] * ratio * ratio;
        y12i = -w * p[base + C_FB];
        y21r = p[base + GM] * $cos(w * p[base + TAU]);
        y21i = -p[base + GM] * $sin(w * p[base + TAU]);
        y22r = p[base + G_OUT];
        y22i = w * p[base + C_OUT];
    endtask

    // THE AMPLIFIER
    // Gate line: source, C_IN, g0, end section, three taps with the cells'
    // inputs, end section, g4, R_G into C_VG. Drain line: choke and R_D into
    // C_D at d0, the cells' outputs on three taps, d4, C_OUT, the load.
    task automatic build_network(input integer state, input real f, input bit cells_on);
        real w, zr, zi, zer, zei, y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i;
        real gtap_r, gtap_i, dtap_r, dtap_i, gr, gi;
        w = 2.0 * PI * f;
        clear_network;
        cell_y(state, f, y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i);
        if (!cells_on) begin
            y11r = 0.0;  y11i = 0.0;  y12r = 0.0;  y12i = 0.0;
            y21r = 0.0;  y21i = 0.0;  y22r = 0.0;  y22i = 0.0;
        end
        inductor(p[L_SECTION], w, zr, zi);
        inductor(p[L_END], w, zer, zei);

        // source
        shunt(RFIN, 1.0 / p[R_SOURCE], 0.0);
        jr[RFIN] = 2.0 / p[R_SOURCE];                  // EMF 2 V: incident wave 1 V
        capacitor(RFIN, G0, p[C_BLOCK_IN], p[R_BLOCK_IN], w);

        // gate line
        gtap_r = y11r;
        gtap_i = y11i + w * p[C_GTAP];
        shunt(G0, 0.0, w * p[C_G0]);
        series_z(G0, G0 + 1, zer, zei);
        shunt(G0 + 1, gtap_r / 2.0, gtap_i / 2.0);
        stamp_section(G0 + 1, G0 + 2, zr, zi, gtap_r, gtap_i);
        stamp_section(G0 + 2, G0 + 3, zr, zi, gtap_r, gtap_i);
        shunt(G0 + 3, gtap_r / 2.0, gtap_i / 2.0);
        series_z(G0 + 3, G0 + 4, zer, zei);
        shunt(G0 + 4, 0.0, w * (p[C_G4] + p[C_TERM_END]));
        c_div(1.0, 0.0, p[R_G] + p[R_VG], -1.0 / (w * p[C_VG]), gr, gi);
        shunt(G0 + 4, gr, gi);

        // drain line
        dtap_r = y22r;
        dtap_i = y22i + w * p[C_DTAP];
        shunt(D0, 0.0, w * (p[C_D0] + p[C_TERM_END] + p[C_CHOKE]));
        inductor(p[L_CHOKE], w, gr, gi);
        c_div(1.0, 0.0, gr, gi, gr, gi);
        shunt(D0, gr, gi);
        c_div(1.0, 0.0, p[R_D] + p[R_DTERM], -1.0 / (w * p[C_DTERM]), gr, gi);
        shunt(D0, gr, gi);
        series_z(D0, D0 + 1, zer, zei);
        shunt(D0 + 1, dtap_r / 2.0, dtap_i / 2.0);
        stamp_section(D0 + 1, D0 + 2, zr, zi, dtap_r, dtap_i);
        stamp_section(D0 + 2, D0 + 3, zr, zi, dtap_r, dtap_i);
        shunt(D0 + 3, dtap_r / 2.0, dtap_i / 2.0);
        series_z(D0 + 3, D0 + 4, zer, zei);
        shunt(D0 + 4, 0.0, w * p[C_D4]);
        capacitor(D0 + 4, RFOUT, p[C_BLOCK_OUT], p[R_BLOCK_OUT], w);
        shunt(RFOUT, 1.0 / p[R_LOAD], w * p[C_LOAD]);

        // cells: input and output are in the taps; transfer both ways
        for (int k = 1; k <= 3; k++) begin
            yr[D0 + k][G0 + k] += y21r;  yi[D0 + k][G0 + k] += y21i;
            yr[G0 + k][D0 + k] += y12r;  yi[G0 + k][D0 + k] += y12i;
        end
    endtask

    // Gaussian elimination with partial pivoting on Y v = j
    task automatic solve_network;
        real m, best, fr, fi, tr, ti;
        integer pivot;
        for (int c = 0; c < N; c++) begin
            pivot = c;
            best = 0.0;
            for (int r = c; r < N; r++) begin
                m = yr[r][c] * yr[r][c] + yi[r][c] * yi[r][c];
                if (m > best) begin best = m; pivot = r; end
            end
            if (best == 0.0) $fatal(1, "ankra: singular network at node %0d", c);
            if (pivot != c) begin
                for (int k = 0; k < N; k++) begin
                    tr = yr[c][k];  yr[c][k] = yr[pivot][k];  yr[pivot][k] = tr;
                    ti = yi[c][k];  yi[c][k] = yi[pivot][k];  yi[pivot][k] = ti;
                end
                tr = jr[c];  jr[c] = jr[pivot];  jr[pivot] = tr;
                ti = ji[c];  ji[c] = ji[pivot];  ji[pivot] = ti;
            end
            for (int r = c + 1; r < N; r++) begin
                c_div(yr[r][c], yi[r][c], yr[c][c], yi[c][c], fr, fi);
                for (int k = c; k < N; k++) begin
                    c_mul(fr, fi, yr[c][k], yi[c][k], tr, ti);
                    yr[r][k] -= tr;
                    yi[r][k] -= ti;
                end
                c_mul(fr, fi, jr[c], ji[c], tr, ti);
                jr[r] -= tr;
                ji[r] -= ti;
            end
        end
        for (int r = N - 1; r >= 0; r--) begin
            fr = jr[r];
            fi = ji[r];
            for (int k = r + 1; k < N; k++) begin
                c_mul(yr[r][k], yi[r][k], vr[k], vi[k], tr, ti);
                fr -= tr;
                fi -= ti;
            end
            c_div(fr, fi, yr[r][r], yi[r][r], tr, ti);
            vr[r] = tr;
            vi[r] = ti;
        end
    endtask

    // S21 of the amplifier in one state
    task automatic amplifier_s21(input integer state, input real f, output real sr, si);
        build_network(state, f, 1);
        solve_network;
        sr = vr[RFOUT];
        si = vi[RFOUT];
    endtask

    // S21 of the gate line alone, RFIN to R_G, cells' inputs on its taps or not
    task automatic gate_line_s21(input integer state, input real f, input bit cells_on,
                                 output real sr, si);
        real w, dr, di;
        w = 2.0 * PI * f;
        build_network(state, f, cells_on);
        solve_network;
        // voltage across R_G, power wave into it
        c_div(p[R_G], 0.0, p[R_G] + p[R_VG], -1.0 / (w * p[C_VG]), dr, di);
        c_mul(vr[G0 + 4], vi[G0 + 4], dr, di, sr, si);
        sr = sr * $sqrt(p[R_SOURCE] / p[R_G]);
        si = si * $sqrt(p[R_SOURCE] / p[R_G]);
    endtask

    // NOISE FIGURE AT THE CARRIER
    function automatic real noise_figure_db(input integer state, input real f);
        integer base;
        base = NF_DB + 3 * state;
        if (f <= 5.0e9)
            return p[base] + (p[base + 1] - p[base]) * (f - 3.1e9) / (5.0e9 - 3.1e9);
        return p[base + 1] + (p[base + 2] - p[base + 1]) * (f - 5.0e9) / (7.0e9 - 5.0e9);
    endfunction

    // STATE
    // The gain follows EN and MODE after the measured settling times: the
    // off gain until t_wake after EN rises, the new mode's gain t_mode
    // after MODE moves, the off gain t_off after EN falls.
    integer state = OFF;
    integer target = OFF;
    integer change = 0;
    bit unknown = 1;
    real gain_r [0:2];
    real gain_i [0:2];
    real noise_sigma [0:1];
    real loaded_carrier = -1.0;
    bit ready = 0;
    integer seed = SEED;

    // Time zero starts settled in the state that EN and MODE give.
    initial begin
        read_params;
        ready = 1;
        update_gains;
        unknown = $isunknown(en) || (en === 1'b1 && $isunknown(mode));
        if (!unknown) begin
            target = en ? (mode ? HG : LP) : OFF;
            state = target;
        end
        update_output;
    end

    task automatic update_gains;
        real f, sr, si;
        if (!ready) return;
        f = carrier_hz;
        if (!(f > 0.0)) begin
            loaded_carrier = -1.0;
            return;
        end
        // Icarus: a task's output never goes straight into an array element
        for (int s = HG; s <= OFF; s++) begin
            amplifier_s21(s, f, sr, si);
            gain_r[s] = sr;
            gain_i[s] = si;
        end
        // input-referred, per quadrature: R0 k T0 B (F - 1)
        for (int s = HG; s <= LP; s++)
            noise_sigma[s] = $sqrt(p[R_SOURCE] * K_BOLTZMANN * T0 * NOISE_BW_HZ
                                   * (10.0 ** (noise_figure_db(s, f) / 10.0) - 1.0));
        loaded_carrier = f;
    endtask

    always @(carrier_hz) begin
        update_gains;
        update_output;
    end

    // Each change is numbered; a later one makes an earlier one void.
    integer wanted, applied = 0;
    real wait_s;

    always @(en, mode) begin
        unknown = $isunknown(en) || (en === 1'b1 && $isunknown(mode));
        if (!unknown) begin
            wanted = en ? (mode ? HG : LP) : OFF;
            if (wanted != target) begin
                wait_s = wanted == OFF ? p[T_OFF] : (target == OFF ? p[T_WAKE] : p[T_MODE]);
                target = wanted;
                change++;
                applied <= #(wait_s * 1.0e9) change;
            end
        end
        update_output;
    end

    always @(applied) begin
        if (applied == change) begin
            state = target;
            update_output;
        end
    end

    always @(rfin_re, rfin_im) update_output;

    // OUTPUT
    // y = G x (1 + k3 |x|^2), k3 complex (AM-AM and AM-PM) and referred to
    // the input; beyond a_lim the output holds its magnitude and phase.
    task automatic update_output;
        real xr, xi, a, a_lim, fr, fi, scale, nr, ni;
        integer base;
        if (!ready) return;
        if (unknown || loaded_carrier <= 0.0 || rfin_re != rfin_re || rfin_im != rfin_im) begin
            rfout_re = 0.0 / 0.0;
            rfout_im = 0.0 / 0.0;
            return;
        end
        xr = rfin_re;
        xi = rfin_im;
        if (state != OFF && NOISE_BW_HZ > 0.0) begin
            xr += noise_sigma[state] * $dist_normal(seed, 0, 1000000) / 1.0e6;
            xi += noise_sigma[state] * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end
        a = $sqrt(xr * xr + xi * xi);
        fr = 1.0;
        fi = 0.0;
        if (state != OFF) begin
            base = K3 + 2 * state;
            a_lim = p[A_LIM + state];
            scale = a > a_lim ? a_lim / a : 1.0;
            fr = (1.0 + p[base] * (a * scale) ** 2) * scale;
            fi = p[base + 1] * (a * scale) ** 2 * scale;
        end
        c_mul(xr, xi, fr, fi, xr, xi);
        c_mul(gain_r[state], gain_i[state], xr, xi, nr, ni);
        rfout_re = nr;
        rfout_im = ni;
    endtask

endmodule
