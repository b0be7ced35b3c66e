// Real-number model of the calibration loop
`timescale 1ns / 1ps

module dulcet_model (
    input  logic       clk,
    input  logic       bias_en,
    input  logic       cal_en,
    input  logic       sel_q,
    input  logic       swap,
    input  logic       fall,
    input  logic       cmp_en,
    input  logic [3:0] in_sel,
    input  logic [6:0] fcode,
    input  logic [5:0] qcode,
    output logic       cmp
);

    localparam int  LOOP_POINTS = 16;
    localparam int  GB_POINTS   = 20;
    localparam int  QPRESET     = 18;
    localparam real PI          = 3.14159265358979;
    localparam real STEP        = 5e-9;

    // The defaults are the parameter file that the model bench wrote at tt
    // (signoff sim signoff/dulcet.toml model --corner tt, on the extracted core).

    // scalars set by a testbench
    real g_scale = 1.0;
    real vos     = 0.0;

    // node capacitance a side and the gq transconductance
    real c_bp  = 4.5621425e-12;
    real c_lp  = 4.3850759e-12;
    real gm_gq = 1.6128e-05;

    // detector: gain of the quad and its two poles
    real det_gain     = 14.267857;
    real det_pole1_hz = 52434.8;
    real det_pole2_hz = 319427;

    // reference, differential peak
    real ref_amp  = 0.1;
    real ref_freq = 1e6;

    // DAC currents: the frequency DAC at every eighth code and at code 127, with the
    // steps of its three low bits at code 0, and the Q DAC at code 0 and the step of
    // each bit
    real i_fdac_base [0:16] = '{
        1.90089e-07, 2.07289e-07, 2.24439e-07, 2.41546e-07,
        2.58612e-07, 2.75642e-07, 2.9264e-07, 3.09607e-07,
        3.26546e-07, 3.43458e-07, 3.60347e-07, 3.77214e-07,
        3.94058e-07, 4.10883e-07, 4.27688e-07, 4.44476e-07,
        4.59152e-07
    };
    real i_fdac_bit [0:2] = '{
        2.153e-09, 4.305e-09, 8.607e-09
    };
    real i_gb_zero   = 1.62135e-07;
    real i_gb_bit [0:5] = '{
        1.6007e-08, 3.2014e-08, 6.4027e-08, 1.28057e-07,
        2.5612e-07, 5.12264e-07
    };

    // transconductors against the current into iref
    real loop_iref [0:LOOP_POINTS-1] = '{
        1.7108e-07, 1.93346e-07, 2.15612e-07, 2.37877e-07,
        2.60143e-07, 2.82409e-07, 3.04675e-07, 3.26941e-07,
        3.49207e-07, 3.71472e-07, 3.93738e-07, 4.16004e-07,
        4.3827e-07, 4.60536e-07, 4.82801e-07, 5.05067e-07
    };
    real loop_gm [0:LOOP_POINTS-1] = '{
        1.74411e-05, 1.9018e-05, 2.04906e-05, 2.18701e-05,
        2.3166e-05, 2.43866e-05, 2.55387e-05, 2.66287e-05,
        2.76618e-05, 2.86427e-05, 2.95758e-05, 3.04647e-05,
        3.13127e-05, 3.2123e-05, 3.2898e-05, 3.36404e-05
    };
    real loop_gout [0:LOOP_POINTS-1] = '{
        1.38088e-08, 1.53132e-08, 1.68274e-08, 1.83518e-08,
        1.98855e-08, 2.14274e-08, 2.29758e-08, 2.45294e-08,
        2.60868e-08, 2.7647e-08, 2.9209e-08, 3.07717e-08,
        3.23346e-08, 3.38972e-08, 3.54589e-08, 3.70196e-08
    };
    real gb_iref [0:GB_POINTS-1] = '{
        1.45921e-07, 1.63642e-07, 1.83515e-07, 2.05801e-07,
        2.30793e-07, 2.5882e-07, 2.90251e-07, 3.25499e-07,
        3.65028e-07, 4.09357e-07, 4.59069e-07, 5.14818e-07,
        5.77337e-07, 6.47449e-07, 7.26075e-07, 8.14249e-07,
        9.13131e-07, 1.02402e-06, 1.14838e-06, 1.28784e-06
    };
    real gb_gm [0:GB_POINTS-1] = '{
        2.00058e-05, 2.22867e-05, 2.48086e-05, 2.75948e-05,
        3.06707e-05, 3.40636e-05, 3.78033e-05, 4.19213e-05,
        4.64518e-05, 5.1431e-05, 5.68974e-05, 6.28918e-05,
        6.94568e-05, 7.66373e-05, 8.44794e-05, 9.30307e-05,
        0.00010234, 0.000112456, 0.000123429, 0.000135307
    };

    // Excess phase at 1 MHz of each transconductor, in radians of lag. Each output
    // current follows its gm through a first-order lag of that phase.
    real loop_phase [0:LOOP_POINTS-1] = '{
        0.0303992, 0.027872, 0.0258468, 0.0241826,
        0.0227871, 0.0215973, 0.020569, 0.0196697,
        0.0188755, 0.0181681, 0.0175331, 0.0169595,
        0.0164382, 0.0159621, 0.0155251, 0.0151224
    };
    real gq_phase = 0.0255829;
    real gb_phase [0:GB_POINTS-1] = '{
        0.0444263, 0.0404038, 0.0368198, 0.0336196,
        0.0307556, 0.0281864, 0.0258766, 0.0237954,
        0.0219163, 0.0202162, 0.0186752, 0.0172759,
        0.0160031, 0.0148436, 0.0137858, 0.0128197,
        0.0119362, 0.0111276, 0.010387, 0.0097082
    };

    // filter and detector state
    real v_bp = 0.0;
    real v_lp = 0.0;
    real signal_in = 0.0;
    real ref_in = 0.0;
    real v_in = 0.0;
    real v_pair = 0.0;
    real v_mix = 0.0;
    real v_pole1 = 0.0;
    real v_det = 0.0;
    real i_g0 = 0.0;
    real i_g1 = 0.0;
    real i_g2 = 0.0;
    real i_damp = 0.0;

    // coefficients at the codes in use, looked up again after a change of code or parameter
    logic stale = 1'b1;
    int   cached_f, cached_q;
    real  cached_scale, cached_g, cached_k, cached_loss_b, cached_loss_l, cached_tl, cached_tx;

    initial cmp = 1'b0;

    // DAC currents
    // The output bends by about 1 LSB over the range, so the low bits follow the
    // slope of their own group of eight codes.
    function automatic real i_fdac(input int code);
        int  group;
        real low, span, full;
        group = (code >> 3) & 15;
        low   = 0.0;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (code & (1 << bit_index)) low += i_fdac_bit[bit_index];
        if (group < 15) begin
            span = i_fdac_base[group + 1] - i_fdac_base[group];
            full = i_fdac_base[1] - i_fdac_base[0];
        end else begin
            span = i_fdac_base[16] - i_fdac_base[15];
            full = i_fdac_bit[0] + i_fdac_bit[1] + i_fdac_bit[2];
        end
        return i_fdac_base[group] + span * low / full;
    endfunction

    function automatic real i_gb(input int code);
        real sum;
        sum = i_gb_zero;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code & (1 << bit_index)) sum += i_gb_bit[bit_index];
        return sum;
    endfunction

    // Interpolate linearly between grid points. Outside the grid the end segment is
    // extended, so the bench sizes the grid to cover every code.
    function automatic int loop_segment(input real current);
        int index;
        index = 0;
        while (index < LOOP_POINTS - 2 && current > loop_iref[index + 1]) index++;
        return index;
    endfunction

    function automatic real loop_weight(input real current, input int index);
        return (current - loop_iref[index]) / (loop_iref[index + 1] - loop_iref[index]);
    endfunction

    function automatic real loop_gm_at(input real current);
        int index;
        index = loop_segment(current);
        return loop_gm[index] + loop_weight(current, index) * (loop_gm[index + 1] - loop_gm[index]);
    endfunction

    function automatic real loop_gout_at(input real current);
        int index;
        index = loop_segment(current);
        return loop_gout[index] + loop_weight(current, index) * (loop_gout[index + 1] - loop_gout[index]);
    endfunction

    function automatic real loop_phase_at(input real current);
        int index;
        index = loop_segment(current);
        return loop_phase[index] + loop_weight(current, index) * (loop_phase[index + 1] - loop_phase[index]);
    endfunction

    function automatic int gb_segment(input real current);
        int index;
        index = 0;
        while (index < GB_POINTS - 2 && current > gb_iref[index + 1]) index++;
        return index;
    endfunction

    function automatic real gb_weight(input real current, input int index);
        return (current - gb_iref[index]) / (gb_iref[index + 1] - gb_iref[index]);
    endfunction

    function automatic real gb_gm_at(input real current);
        int index;
        index = gb_segment(current);
        return gb_gm[index] + gb_weight(current, index) * (gb_gm[index + 1] - gb_gm[index]);
    endfunction

    function automatic real gb_phase_at(input real current);
        int index;
        index = gb_segment(current);
        return gb_phase[index] + gb_weight(current, index) * (gb_phase[index + 1] - gb_phase[index]);
    endfunction

    // loop values at a pair of codes
    function automatic real loop_g(input int code);
        return g_scale * loop_gm_at(i_fdac(code));
    endfunction

    function automatic real loss_bp(input int code);
        return 3.0 * loop_gout_at(i_fdac(code));
    endfunction

    function automatic real loss_lp(input int code);
        return loop_gout_at(i_fdac(code));
    endfunction

    function automatic real damping(input int code);
        return gm_gq / gb_gm_at(i_gb(code));
    endfunction

    // lag time constants of the loop transconductors and of the path through X
    // The path through X lags by gq and gA and leads by gB. A net lead is dropped.
    function automatic real tau_loop(input int f_code);
        return loop_phase_at(i_fdac(f_code)) / (2.0 * PI * 1e6);
    endfunction

    function automatic real tau_damp(input int f_code, input int q_code);
        real phase;
        phase = loop_phase_at(i_fdac(f_code)) + gq_phase - gb_phase_at(i_gb(q_code));
        return (phase > 0.0) ? phase / (2.0 * PI * 1e6) : 0.0;
    endfunction

    // Characteristic function of the filter, with L(s) = 1 / (1 + s tau):
    // D(s) = (s C_BP + G_BP + g k L_X(s)) (s C_LP + G_LP) + g^2 L(s)^2
    // Its value goes to char_re and char_im.
    real char_re, char_im;

    function automatic void characteristic(input int f_code, input int q_code,
                                           input real s_re, input real s_im);
        real g, k, tl, tx, den, l_re, l_im, x_re, x_im, a_re, a_im, b_re, b_im, q_re, q_im;
        g  = loop_g(f_code);
        k  = damping(q_code);
        tl = tau_loop(f_code);
        tx = tau_damp(f_code, q_code);

        // L(s) for the loop
        den  = (1.0 + s_re * tl) * (1.0 + s_re * tl) + (s_im * tl) * (s_im * tl);
        l_re = (1.0 + s_re * tl) / den;
        l_im = -s_im * tl / den;

        // L(s) for the path through X
        den  = (1.0 + s_re * tx) * (1.0 + s_re * tx) + (s_im * tx) * (s_im * tx);
        x_re = (1.0 + s_re * tx) / den;
        x_im = -s_im * tx / den;

        a_re = s_re * c_bp + loss_bp(f_code) + g * k * x_re;
        a_im = s_im * c_bp + g * k * x_im;
        b_re = s_re * c_lp + loss_lp(f_code);
        b_im = s_im * c_lp;
        q_re = l_re * l_re - l_im * l_im;
        q_im = 2.0 * l_re * l_im;
        char_re = a_re * b_re - a_im * b_im + g * g * q_re;
        char_im = a_re * b_im + a_im * b_re + g * g * q_im;
    endfunction

    // Find the filter's pole pair by Newton steps from the lossless, lag-free pole.
    // The pole goes to pole_re and pole_im.
    real pole_re, pole_im;

    function automatic void find_pole(input int f_code, input int q_code);
        real g, k, s_re, s_im, d_re, d_im, e_re, e_im, step, slope_re, slope_im, mag, w, q;
        g = loop_g(f_code);
        k = damping(q_code);
        w = g / $sqrt(c_bp * c_lp);
        q = $sqrt(c_bp / c_lp) / k;
        s_re = -w / (2.0 * q);
        s_im = w * $sqrt($abs(1.0 - 1.0 / (4.0 * q * q)));
        for (int iteration = 0; iteration < 12; iteration++) begin
            characteristic(f_code, q_code, s_re, s_im);
            d_re = char_re;
            d_im = char_im;
            step = 1e-6 * w;
            characteristic(f_code, q_code, s_re + step, s_im);
            e_re = char_re;
            e_im = char_im;
            slope_re = (e_re - d_re) / step;
            slope_im = (e_im - d_im) / step;
            mag = slope_re * slope_re + slope_im * slope_im;
            if (mag == 0.0) break;
            s_re = s_re - (d_re * slope_re + d_im * slope_im) / mag;
            s_im = s_im - (d_im * slope_re - d_re * slope_im) / mag;
        end
        pole_re = s_re;
        pole_im = s_im;
    endfunction

    // natural frequency and Q of the pole pair, as a ring-down reads them
    function automatic real omega_of(input int f_code, input int q_code);
        find_pole(f_code, q_code);
        return $sqrt(pole_re * pole_re + pole_im * pole_im);
    endfunction

    function automatic real q_of(input int f_code, input int q_code);
        find_pole(f_code, q_code);
        return $sqrt(pole_re * pole_re + pole_im * pole_im) / (-2.0 * pole_re);
    endfunction

    function automatic real f0_of_code(input int code);
        return omega_of(code, QPRESET) / (2.0 * PI);
    endfunction

    // frequency code whose f0 lies nearest the reference
    function automatic int lock_code();
        int best;
        best = 0;
        for (int code = 1; code < 128; code++)
            if ($abs(f0_of_code(code) - ref_freq) < $abs(f0_of_code(best) - ref_freq)) best = code;
        return best;
    endfunction

    // Q at a Q code, with the frequency code at the lock
    function automatic real q_of_code(input int code);
        return q_of(lock_code(), code);
    endfunction

    // lowpass amplitude for the T1 tone at the lock and the preset Q, g0 g2 L^2 / D
    function automatic real v_lp_at_lock();
        int  f_code;
        real g, w, tl, l_mag;
        f_code = lock_code();
        g  = loop_g(f_code);
        w  = 2.0 * PI * ref_freq;
        tl = tau_loop(f_code);
        l_mag = 1.0 / (1.0 + (w * tl) * (w * tl));
        characteristic(f_code, QPRESET, 0.0, w);
        return (ref_amp / 20.0) * g * g * l_mag / $sqrt(char_re * char_re + char_im * char_im);
    endfunction

    // Detector DC that moves the frequency result by 1.5% of f0 at the preset Q.
    // The phase that balances it is atan(2 Q 0.015), read in-phase through G 2/pi.
    function automatic real vos_limit();
        real q;
        q = q_of_code(QPRESET);
        return det_gain * (2.0 / PI) * v_lp_at_lock() * $sin($atan(2.0 * q * 0.015));
    endfunction

    // parameter access
    task set_param(input string name, input real value);
        string table_name;
        string index_text;
        int    index;
        int    open_at;

        stale   = 1'b1;
        open_at = -1;
        for (int position = 0; position < name.len(); position++)
            if (name[position] == 8'd91) open_at = position;

        if (open_at < 0) begin
            if      (name == "g_scale")      g_scale = value;
            else if (name == "vos")          vos = value;
            else if (name == "c_bp")         c_bp = value;
            else if (name == "c_lp")         c_lp = value;
            else if (name == "gm_gq")        gm_gq = value;
            else if (name == "gq_phase")     gq_phase = value;
            else if (name == "det_gain")     det_gain = value;
            else if (name == "det_pole1_hz") det_pole1_hz = value;
            else if (name == "det_pole2_hz") det_pole2_hz = value;
            else if (name == "ref_amp")      ref_amp = value;
            else if (name == "ref_freq")     ref_freq = value;
            else if (name == "i_gb_zero")    i_gb_zero = value;
            else $fatal(1, "dulcet_model: unknown parameter %s", name);
            return;
        end

        if (name[name.len() - 1] != 8'd93 || open_at == 0 || open_at > name.len() - 3)
            $fatal(1, "dulcet_model: malformed table entry %s", name);
        table_name = name.substr(0, open_at - 1);
        index_text = name.substr(open_at + 1, name.len() - 2);
        for (int position = 0; position < index_text.len(); position++)
            if (index_text[position] < 8'd48 || index_text[position] > 8'd57)
                $fatal(1, "dulcet_model: malformed table index in %s", name);
        index = index_text.atoi();

        if (table_name == "i_fdac_base" && index < 17)               i_fdac_base[index] = value;
        else if (table_name == "i_fdac_bit" && index < 3)            i_fdac_bit[index] = value;
        else if (table_name == "i_gb_bit" && index < 6)              i_gb_bit[index] = value;
        else if (table_name == "loop_iref" && index < LOOP_POINTS)   loop_iref[index] = value;
        else if (table_name == "loop_gm" && index < LOOP_POINTS)     loop_gm[index] = value;
        else if (table_name == "loop_gout" && index < LOOP_POINTS)   loop_gout[index] = value;
        else if (table_name == "loop_phase" && index < LOOP_POINTS)  loop_phase[index] = value;
        else if (table_name == "gb_iref" && index < GB_POINTS)       gb_iref[index] = value;
        else if (table_name == "gb_phase" && index < GB_POINTS)      gb_phase[index] = value;
        else if (table_name == "gb_gm" && index < GB_POINTS)         gb_gm[index] = value;
        else $fatal(1, "dulcet_model: unknown parameter %s", name);
    endtask

    // Read "name value" lines; blank lines and lines starting with # are skipped.
    task read_params(input string path);
        integer file;
        integer count;
        integer entries;
        string  line;
        string  name;
        string  extra;
        string  first;
        real    value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dulcet_model: cannot open %s", path);
        entries = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            first = "";
            if ($sscanf(line, "%s", first) < 1) continue;
            if (first[0] == 8'd35) continue;
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2) $fatal(1, "dulcet_model: cannot parse line in %s: %s", path, line);
            set_param(name, value);
            entries++;
        end
        $fclose(file);
        if (entries == 0) $fatal(1, "dulcet_model: no parameters in %s", path);
        check_params();
    endtask

    // grids must rise
    task check_params();
        for (int index = 1; index < LOOP_POINTS; index++)
            if (loop_iref[index] <= loop_iref[index - 1])
                $fatal(1, "dulcet_model: loop_iref does not rise at %0d", index);
        for (int index = 1; index < GB_POINTS; index++)
            if (gb_iref[index] <= gb_iref[index - 1])
                $fatal(1, "dulcet_model: gb_iref does not rise at %0d", index);
        if (c_bp <= 0.0 || c_lp <= 0.0 || gm_gq <= 0.0 || det_gain <= 0.0
                || det_pole1_hz <= 0.0 || det_pole2_hz <= 0.0)
            $fatal(1, "dulcet_model: a capacitance, gain or pole is not positive");
    endtask

    // filter input from INP/INN or a divider tap
    function automatic real filter_input(input real reference);
        real tap;
        tap = cal_en ? reference : 0.0;
        if (in_sel == 4'b0001) return signal_in;
        if (in_sel == 4'b0010) return tap / 40.0;
        if (in_sel == 4'b0100) return tap / 20.0;
        if (in_sel == 4'b1000) return tap / 10.0;
        return 0.0;
    endfunction

    // Integrate with the trapezoidal rule at a fixed step, half a step off the clock
    // grid, so that a strobe never falls on the same instant as an update.
    real input_last = 0.0;
    real mix_last = 0.0;

    initial begin
        #(STEP * 0.5e9);
        forever begin
            integrate();
            #(STEP * 1e9);
        end
    end

    // Each lagging current follows i_new = a i_old + b_old g v_old + b_new g v_new, which
    // is the trapezoidal rule for tau di/dt = g v - i. Without a lag, i = g v.
    function automatic real lag_a(input real tau);
        return (tau > 0.0) ? (tau - 0.5 * STEP) / (tau + 0.5 * STEP) : 0.0;
    endfunction

    function automatic real lag_b_old(input real tau);
        return (tau > 0.0) ? 0.5 * STEP / (tau + 0.5 * STEP) : 0.0;
    endfunction

    function automatic real lag_b_new(input real tau);
        return (tau > 0.0) ? 0.5 * STEP / (tau + 0.5 * STEP) : 1.0;
    endfunction

    task integrate();
        real    t;
        real    g, k, loss_b, loss_l, tl, tx, half;
        real    la, lbo, lbn, xa, xbo, xbn;
        real    g0_new, m11, m12, m21, m22, r1, r2, det, bp_new, lp_new;
        real    polarity, w1, w2, pole1_last;
        int     f_code, q_code;

        t = $realtime * 1e-9;
        ref_in = ref_amp * $sin(2.0 * PI * ref_freq * t);
        v_in   = filter_input(ref_in);

        // filter, off while the bias is disabled
        f_code = $isunknown(fcode) ? 0 : int'(fcode);
        q_code = $isunknown(qcode) ? 0 : int'(qcode);
        if (bias_en !== 1'b1) begin
            v_bp   = 0.0;
            v_lp   = 0.0;
            i_g0   = 0.0;
            i_g1   = 0.0;
            i_g2   = 0.0;
            i_damp = 0.0;
        end else begin
            if (stale || f_code != cached_f || q_code != cached_q || g_scale != cached_scale) begin
                cached_g      = loop_g(f_code);
                cached_k      = damping(q_code);
                cached_loss_b = loss_bp(f_code);
                cached_loss_l = loss_lp(f_code);
                cached_tl     = tau_loop(f_code);
                cached_tx     = tau_damp(f_code, q_code);
                cached_f      = f_code;
                cached_q      = q_code;
                cached_scale  = g_scale;
                stale         = 1'b0;
            end
            g      = cached_g;
            k      = cached_k;
            loss_b = cached_loss_b;
            loss_l = cached_loss_l;
            tl     = cached_tl;
            tx     = cached_tx;
            half   = 0.5 * STEP;
            la  = lag_a(tl);
            lbo = lag_b_old(tl);
            lbn = lag_b_new(tl);
            xa  = lag_a(tx);
            xbo = lag_b_old(tx);
            xbn = lag_b_new(tx);

            // input current is known at the new step
            g0_new = la * i_g0 + g * (lbo * input_last + lbn * v_in);

            // C_BP dV_BP/dt = i_g0 - i_damp - i_g1 - G_BP V_BP, C_LP dV_LP/dt = i_g2 - G_LP V_LP
            m11 = c_bp + half * (loss_b + xbn * g * k);
            m12 = half * lbn * g;
            m21 = -half * lbn * g;
            m22 = c_lp + half * loss_l;
            r1 = c_bp * v_bp + half * (i_g0 - i_damp - i_g1 - loss_b * v_bp)
               + half * (g0_new - xa * i_damp - xbo * g * k * v_bp - la * i_g1 - lbo * g * v_lp);
            r2 = c_lp * v_lp + half * (i_g2 - loss_l * v_lp) + half * (la * i_g2 + lbo * g * v_bp);
            det    = m11 * m22 - m12 * m21;
            bp_new = (r1 * m22 - m12 * r2) / det;
            lp_new = (m11 * r2 - m21 * r1) / det;

            // advance the lagging currents
            i_damp = xa * i_damp + g * k * (xbo * v_bp + xbn * bp_new);
            i_g1   = la * i_g1 + g * (lbo * v_lp + lbn * lp_new);
            i_g2   = la * i_g2 + g * (lbo * v_bp + lbn * bp_new);
            i_g0   = g0_new;
            v_bp   = bp_new;
            v_lp   = lp_new;
        end
        input_last = v_in;

        // selector, quad and two poles, off while calibration is disabled
        if (cal_en !== 1'b1) begin
            v_pair  = 0.0;
            v_mix   = 0.0;
            v_pole1 = 0.0;
            v_det   = vos;
            mix_last = 0.0;
        end else begin
            v_pair   = sel_q ? 0.5 * (v_bp - ref_in / 5.0) : v_lp;
            polarity = (ref_in > 0.0) ? 1.0 : ((ref_in < 0.0) ? -1.0 : 0.0);
            if (swap) polarity = -polarity;
            v_mix = det_gain * polarity * v_pair;
            w1 = 2.0 * PI * det_pole1_hz * 0.5 * STEP;
            w2 = 2.0 * PI * det_pole2_hz * 0.5 * STEP;
            pole1_last = v_pole1;
            v_pole1 = ((1.0 - w1) * v_pole1 + w1 * (mix_last + v_mix)) / (1.0 + w1);
            v_det   = ((1.0 - w2) * (v_det - vos) + w2 * (pole1_last + v_pole1)) / (1.0 + w2) + vos;
            mix_last = v_mix;
        end
    endtask

    // comparator, on the rising edge or on the falling edge in the second Q pass
    always @(posedge clk)
        if (cmp_en === 1'b1 && fall !== 1'b1) cmp <= (v_det > 0.0);

    always @(negedge clk)
        if (cmp_en === 1'b1 && fall === 1'b1) cmp <= (v_det > 0.0);

endmodule
