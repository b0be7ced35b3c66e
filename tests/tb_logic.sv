// Calibration logic bench around the real-number model
`timescale 1ns / 1ps

module tb_logic;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [1:0] qt = 2'b01;
    logic       fovr = 1'b0;
    logic [6:0] fcode_in = 7'd0;
    logic       qovr = 1'b0;
    logic [5:0] qcode_in = 6'd0;
    logic       cmp;
    logic [6:0] fcode;
    logic [5:0] qcode;
    logic       cal_done, bias_en, cal_en, sel_q, swap, fall, cmp_en;
    logic [3:0] in_sel;

    localparam real F_REF = 1.0e6;
    localparam int  QPRESET = 18;
    localparam int  MAX_CYCLES = 400;
    localparam real DONE_LIMIT_US = 350.0;

    dulcet_cal dut (.*);

    dulcet_model model (
        .clk, .bias_en, .cal_en, .sel_q, .swap, .fall, .cmp_en,
        .in_sel, .fcode, .qcode, .cmp
    );

    int cases = 0;
    int failures = 0;

    // Clock rising at 0.5 us + n us, coherent with the model's reference
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // What one calibration showed on the outputs
    bit         saw_frequency;
    bit         saw_q;
    bit         saw_q_moved;
    bit         saw_wrong_tap;
    bit         saw_fcode_moved;
    bit         saw_wrong_edge;
    int         strobes_frequency;
    int         strobes_first;
    int         strobes_second;
    int         search_fcode;
    logic [3:0] q_tap;
    realtime    t_enable;
    realtime    t_done;

    task automatic clear_watch();
        {saw_frequency, saw_q, saw_q_moved, saw_wrong_tap, saw_fcode_moved, saw_wrong_edge} = '0;
        {strobes_frequency, strobes_first, strobes_second} = '0;
        search_fcode = -1;
        q_tap = 4'bx;
        t_done = 0;
    endtask

    // Watch the outputs in the middle of the low clock phase
    always @(negedge clk) begin
        #250;
        if (cal_en && !sel_q) begin
            if (cmp_en) begin
                saw_frequency = 1'b1;
                strobes_frequency++;
            end
            if (qcode != 6'(QPRESET)) saw_q_moved = 1'b1;
        end
        if (sel_q) begin
            if (!saw_q) begin
                search_fcode = int'(fcode);
                q_tap = in_sel;
            end
            saw_q = 1'b1;
            if (int'(fcode) != search_fcode) saw_fcode_moved = 1'b1;
            if (in_sel != q_tap) saw_wrong_tap = 1'b1;
            if (fall != swap) saw_wrong_edge = 1'b1;
            if (cmp_en && !swap) strobes_first++;
            if (cmp_en && swap) strobes_second++;
        end
    end

    always @(posedge cal_done) t_done = $realtime;

    // Model's own lock points
    function automatic int nearest_fcode();
        int  best = 0;
        real best_error = $abs(model.f0_of_code(0) - F_REF);
        real error;
        for (int code = 1; code < 128; code++) begin
            error = $abs(model.f0_of_code(code) - F_REF);
            if (error < best_error) begin
                best = code;
                best_error = error;
            end
        end
        return best;
    endfunction

    // Find the lock code once, because q_of_code searches it again at every call.
    function automatic int nearest_qcode(input real target);
        int  lock = model.lock_code();
        int  best = 0;
        real best_error = $abs(model.q_of(lock, 0) - target);
        real error;
        for (int code = 1; code < 64; code++) begin
            error = $abs(model.q_of(lock, code) - target);
            if (error < best_error) begin
                best = code;
                best_error = error;
            end
        end
        return best;
    endfunction

    // Reach of the offset in codes, plus one code for the step of the search
    function automatic int fcode_tolerance(input int nearest, input real f0_shift);
        int reach = 0;
        for (int code = 0; code < 128; code++) begin
            if ($abs(model.f0_of_code(code) - model.f0_of_code(nearest)) <= f0_shift * F_REF
                    && $abs(code - nearest) > reach) begin
                reach = $abs(code - nearest);
            end
        end
        return reach + 1;
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic string pick(input bit condition, input string yes, input string no);
        if (condition) return yes;
        return no;
    endfunction

    task automatic report(input string name, input bit condition, input string details);
        cases++;
        if (!condition) failures++;
        $display("%s %s: %s", pick(condition, "ok  ", "FAIL"), name, details);
    endtask

    // Run one calibration from EN and wait for CAL_DONE
    task automatic calibrate();
        en = 1'b0;
        repeat (10) @(negedge clk);
        clear_watch();
        en = 1'b1;
        t_enable = $realtime;
        for (int cycle = 0; cycle < MAX_CYCLES && !cal_done; cycle++) @(posedge clk);
        #1;
    endtask

    function automatic real done_us();
        return cal_done ? (t_done - t_enable) / 1000.0 : -1.0;
    endfunction

    // Raise an override some cycles after EN
    task automatic raise_override(input int cycles, input bit frequency, input int value);
        repeat (cycles) @(negedge clk);
        if (frequency) begin
            fcode_in = 7'(value);
            fovr = 1'b1;
        end else begin
            qcode_in = 6'(value);
            qovr = 1'b1;
        end
    endtask

    // Outputs equal to their reset values
    function automatic bit at_reset_values();
        return fcode === 7'd0 && qcode === 6'(QPRESET) && cal_done === 1'b0 && bias_en === 1'b0
            && cal_en === 1'b0 && sel_q === 1'b0 && swap === 1'b0 && fall === 1'b0
            && cmp_en === 1'b0 && in_sel === 4'b0001;
    endfunction

    // Parameter sets that lock the model near the codes of the transistor runs at
    // slow_cold, tt and fast_hot (119, 79 and 64). Each g_scale puts f0_of_code of its code at 1 MHz.
    localparam int SETS = 3;
    string corner_name [SETS] = '{"slow_cold", "tt", "fast_hot"};
    real   corner_scale[SETS] = '{0.891, 0.998, 1.053};
    int    corner_code [SETS] = '{119, 79, 64};

    int  ref_fcode;
    int  ref_qcode;
    real ref_done_us;

    initial begin
        int  nearest;
        int  tolerance;
        int  q_nearest;
        real f0_error;
        bit  condition;

        $display("running the calibration logic bench around the model");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Corners without offset, then at both offset signs, Qt = 4. Without offset the code
        // lands within one code of the model's nearest. The model sizes vos to move the lock by
        // 1.5% of f0 from there, so the code may sit as many codes from the offset-free result as
        // 1.5% of f0 spans, plus one for the search's step. The detector's zero does not sit
        // exactly at f0 (the excess phase of the loop), so the offset-free result, not the
        // nearest code, is the centre. The offset cancels in the two Q passes, but the f0 error
        // left (up to about 2%) raises the Q lock by (2 Q df)^2, about 2.6% at Q = 4, so the Q
        // code may sit one code (3% of Q) beyond the search's own step.
        for (int set = 0; set < SETS; set++) begin
            int base;

            model.set_param("g_scale", corner_scale[set]);
            model.set_param("vos", 0.0);
            nearest = nearest_fcode();
            q_nearest = nearest_qcode(4.0);
            calibrate();
            base = int'(fcode);
            f0_error = 100.0 * (model.f0_of_code(base) / F_REF - 1.0);
            condition = cal_done && done_us() <= DONE_LIMIT_US
                     && distance(base, nearest) <= 1
                     && distance(int'(qcode), q_nearest) <= 1
                     && distance(nearest, corner_code[set]) <= 2;
            report($sformatf("%s, no offset", corner_name[set]), condition,
                   $sformatf("fcode %0d (model %0d +-1, f0 %+.2f%%), qcode %0d (model %0d +-1), done at %.1f us",
                             fcode, nearest, f0_error, qcode, q_nearest, done_us()));

            for (int sign = 1; sign >= -1; sign -= 2) begin
                model.set_param("vos", sign * model.vos_limit());
                tolerance = fcode_tolerance(base, 0.015);
                calibrate();
                f0_error = 100.0 * (model.f0_of_code(int'(fcode)) / F_REF - 1.0);
                condition = cal_done && done_us() <= DONE_LIMIT_US
                         && distance(int'(fcode), base) <= tolerance
                         && distance(int'(qcode), q_nearest) <= 2;
                report($sformatf("%s, vos %s", corner_name[set], pick(sign > 0, "+", "-")), condition,
                       $sformatf("fcode %0d (%0d +-%0d, f0 %+.2f%%), qcode %0d (model %0d +-2), done at %.1f us",
                                 fcode, base, tolerance, f0_error, qcode, q_nearest, done_us()));
            end
        end

        // Typical set without offset, the reference for the cases below
        model.set_param("g_scale", corner_scale[1]);
        model.set_param("vos", 0.0);
        nearest = nearest_fcode();
        q_nearest = nearest_qcode(4.0);
        calibrate();
        ref_fcode = int'(fcode);
        ref_qcode = int'(qcode);
        ref_done_us = done_us();
        report("tt, no offset", cal_done && distance(ref_fcode, nearest) <= 1
                                && distance(ref_qcode, q_nearest) <= 1
                                && saw_frequency && saw_q && !saw_q_moved && !saw_fcode_moved,
               $sformatf("fcode %0d (model %0d +-1), qcode %0d (model %0d +-1), done at %.1f us",
                         fcode, nearest, qcode, q_nearest, ref_done_us));

        // One strobe a bit, the second Q pass swapped and on the falling edge
        report("strobes and swap", strobes_frequency == 7 && strobes_first == 6 && strobes_second == 6
                                   && !saw_wrong_edge,
               $sformatf("%0d frequency, %0d first pass, %0d second pass, edge %s", strobes_frequency,
                         strobes_first, strobes_second, pick(saw_wrong_edge, "wrong", "as swapped")));

        // Frequency override at enable, then released after DONE
        fcode_in = 7'd30;
        fovr = 1'b1;
        calibrate();
        report("FOVR at enable", cal_done && saw_frequency && saw_q && search_fcode == ref_fcode
                                 && qcode == 6'(ref_qcode) && fcode == 7'd30,
               $sformatf("searched fcode %0d, qcode %0d, fcode %0d after DONE", search_fcode, qcode, fcode));
        fcode_in = 7'd31;
        repeat (2) @(negedge clk);
        condition = fcode == 7'd31;
        fovr = 1'b0;
        fcode_in = 7'd5;
        repeat (5) @(negedge clk);
        report("FOVR released after DONE", condition && fcode == 7'd31 && cal_done,
               $sformatf("fcode %0d after release, CAL_DONE %b", fcode, cal_done));

        // Q override at enable, then released after DONE
        qcode_in = 6'd50;
        qovr = 1'b1;
        calibrate();
        report("QOVR at enable", cal_done && saw_frequency && !saw_q && !saw_q_moved
                                 && fcode == 7'(ref_fcode) && qcode == 6'd50,
               $sformatf("fcode %0d, qcode %0d, Q search %s", fcode, qcode, pick(saw_q, "ran", "skipped")));
        qovr = 1'b0;
        qcode_in = 6'd7;
        repeat (5) @(negedge clk);
        report("QOVR released after DONE", qcode == 6'd50 && cal_done,
               $sformatf("qcode %0d after release, CAL_DONE %b", qcode, cal_done));

        // Both overrides skip both searches
        fcode_in = 7'd11;
        qcode_in = 6'd22;
        fovr = 1'b1;
        qovr = 1'b1;
        calibrate();
        report("FOVR and QOVR", cal_done && !saw_frequency && !saw_q && done_us() < 10.0
                                && fcode == 7'd11 && qcode == 6'd22,
               $sformatf("fcode %0d, qcode %0d, done at %.1f us", fcode, qcode, done_us()));
        fovr = 1'b0;
        qovr = 1'b0;
        fcode_in = 7'd0;
        qcode_in = 6'd0;
        repeat (5) @(negedge clk);
        report("FOVR and QOVR released", fcode == 7'd11 && qcode == 6'd22 && cal_done,
               $sformatf("fcode %0d, qcode %0d after release", fcode, qcode));

        // Q override raised in the frequency search acts on the result only
        fork
            calibrate();
            raise_override(60, 1'b0, 40);
        join
        report("QOVR during the frequency search", cal_done && saw_frequency && !saw_q && !saw_q_moved
                                                   && fcode == 7'(ref_fcode) && qcode == 6'd40,
               $sformatf("fcode %0d, qcode %0d, Q search %s", fcode, qcode, pick(saw_q, "ran", "skipped")));
        qovr = 1'b0;

        // Frequency override raised in the Q search acts on the result only
        fork
            calibrate();
            raise_override(200, 1'b1, 99);
        join
        report("FOVR during the Q search", cal_done && saw_q && !saw_fcode_moved && search_fcode == ref_fcode
                                           && qcode == 6'(ref_qcode) && fcode == 7'd99,
               $sformatf("fcode %0d in the Q search, qcode %0d, fcode %0d after DONE",
                         search_fcode, qcode, fcode));
        fovr = 1'b0;

        // Q targets from their taps, and the reserved Qt = 11 as Qt = 4
        qt = 2'b11;
        calibrate();
        report("Qt = 11", cal_done && q_tap == 4'b0100 && !saw_wrong_tap && qcode == 6'(ref_qcode),
               $sformatf("tap %b, qcode %0d (Qt = 4 gave %0d)", q_tap, qcode, ref_qcode));
        qt = 2'b00;
        q_nearest = nearest_qcode(2.0);
        calibrate();
        report("Qt = 2", cal_done && q_tap == 4'b1000 && !saw_wrong_tap && distance(int'(qcode), q_nearest) <= 1,
               $sformatf("tap %b, qcode %0d (model %0d +-1)", q_tap, qcode, q_nearest));
        qt = 2'b10;
        q_nearest = nearest_qcode(8.0);
        calibrate();
        report("Qt = 8", cal_done && q_tap == 4'b0010 && !saw_wrong_tap && distance(int'(qcode), q_nearest) <= 1,
               $sformatf("tap %b, qcode %0d (model %0d +-1)", q_tap, qcode, q_nearest));
        qt = 2'b01;

        // EN dropped in the Q search and raised again starts afresh
        fork
            calibrate();
            begin
                repeat (150) @(negedge clk);
                en = 1'b0;
            end
        join_any
        repeat (3) @(negedge clk);
        condition = !cal_en && !sel_q && !cal_done && !bias_en && in_sel == 4'b0001;
        disable fork;
        repeat (10) @(negedge clk);
        clear_watch();
        en = 1'b1;
        t_enable = $realtime;
        for (int cycle = 0; cycle < MAX_CYCLES && !cal_done; cycle++) @(posedge clk);
        #1;
        report("EN dropped in the Q search", condition && cal_done && saw_frequency && saw_q && !saw_q_moved
                                             && fcode == 7'(ref_fcode) && qcode == 6'(ref_qcode)
                                             && done_us() == ref_done_us,
               $sformatf("%s after the drop, fcode %0d, qcode %0d, done at %.1f us",
                         pick(condition, "idle", "not idle"), fcode, qcode, done_us()));

        // RST_N asserted in the frequency search resets every output at once
        fork
            calibrate();
            begin
                repeat (80) @(negedge clk);
                rst_n = 1'b0;
            end
        join_any
        #10;
        condition = at_reset_values();
        disable fork;
        repeat (5) @(negedge clk);
        condition &= at_reset_values();
        clear_watch();
        rst_n = 1'b1;
        t_enable = $realtime;
        for (int cycle = 0; cycle < MAX_CYCLES && !cal_done; cycle++) @(posedge clk);
        #1;
        report("RST_N in the frequency search", condition && cal_done && saw_frequency && saw_q
                                                && fcode == 7'(ref_fcode) && qcode == 6'(ref_qcode)
                                                && done_us() == ref_done_us,
               $sformatf("%s under reset, fcode %0d, qcode %0d, done at %.1f us after release",
                         pick(condition, "reset values", "not reset"), fcode, qcode, done_us()));

        $display("result logic failures %0d cases %0d", failures, cases);
        $finish;
    end

    // Stop a run that hangs, so that no result line is printed
    initial begin
        #100ms;
        $display("FAIL watchdog: the bench did not finish");
        $finish;
    end

endmodule
