// Calibration logic test
`timescale 1ns / 1ps

module tb_dulcet_cal;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [1:0] qt = 2'b01;
    logic       fovr = 1'b0;
    logic [6:0] fcode_in = 7'd0;
    logic       qovr = 1'b0;
    logic [5:0] qcode_in = 6'd0;
    logic [6:0] fcode;
    logic [5:0] qcode;
    logic       cal_done, bias_en, cal_en, sel_q, swap, fall, cmp_en;
    logic [3:0] in_sel;

    localparam logic [5:0] QPRESET = 6'd18;

    int ftarget;
    int qtarget1;
    int qtarget2;
    int passed = 0;
    int failed = 0;
    int t_done;
    int strobes;

    // what each calibration saw
    bit saw_fsearch, saw_qsearch, saw_wrong_q_in_f, saw_wrong_fsel, saw_wrong_qsel;
    bit saw_swap_pass1, saw_fall_pass1, saw_pass2, saw_noswap_pass2;
    bit saw_rise_strobe_pass2, saw_fall_strobe_pass1;
    logic [3:0] expected_qsel;

    dulcet_cal #(.QPRESET(QPRESET)) dut (.*);

    always #500 clk = ~clk;

    // Comparator stand-in on the strobe edge that the logic selects. In the frequency search it is
    // high while f0 lies above the reference. In the Q search it is high while Q lies above the
    // target of the pass; the swapped second pass reverses the product, so it reads low there.
    task automatic strobe(input bit falling_edge);
        if (!cmp_en) return;
        if (fall != falling_edge) return;
        strobes++;
        if (sel_q && swap && !falling_edge) saw_rise_strobe_pass2 = 1'b1;
        if (sel_q && !swap && falling_edge) saw_fall_strobe_pass1 = 1'b1;
        if (!sel_q)    cmp <= (int'(fcode) > ftarget);
        else if (!swap) cmp <= (int'(qcode) > qtarget1);
        else            cmp <= !(int'(qcode) > qtarget2);
    endtask

    always @(posedge clk) strobe(1'b0);
    always @(negedge clk) strobe(1'b1);

    // watch the controls between edges
    always @(negedge clk) begin
        #100;
        if (dut.state == dut.FSEARCH) begin
            saw_fsearch = 1'b1;
            if (qcode != QPRESET) saw_wrong_q_in_f = 1'b1;
            if (in_sel != 4'b0100 || sel_q) saw_wrong_fsel = 1'b1;
        end
        if (dut.state == dut.QSEARCH) begin
            saw_qsearch = 1'b1;
            if (in_sel != expected_qsel || !sel_q) saw_wrong_qsel = 1'b1;
            if (!dut.pass && swap) saw_swap_pass1 = 1'b1;
            if (!dut.pass && fall) saw_fall_pass1 = 1'b1;
            if (dut.pass) saw_pass2 = 1'b1;
            if (dut.pass && dut.count > 0 && (!swap || !fall)) saw_noswap_pass2 = 1'b1;
        end
    end

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("ok   %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic calibrate(input int f, input int q1, input int q2);
        ftarget  = f;
        qtarget1 = q1;
        qtarget2 = q2;
        case (qt)
            2'b00:   expected_qsel = 4'b1000;
            2'b10:   expected_qsel = 4'b0010;
            default: expected_qsel = 4'b0100;
        endcase
        {saw_fsearch, saw_qsearch, saw_wrong_q_in_f, saw_wrong_fsel, saw_wrong_qsel} = '0;
        {saw_swap_pass1, saw_fall_pass1, saw_pass2, saw_noswap_pass2} = '0;
        {saw_rise_strobe_pass2, saw_fall_strobe_pass1} = '0;
        en = 1'b0;
        repeat (4) @(posedge clk);
        strobes = 0;
        en = 1'b1;
        t_done = 0;
        for (int cycle = 0; cycle < 400 && !cal_done; cycle++) begin
            @(posedge clk);
            t_done = cycle + 1;
        end
        $display("targets f %0d q %0d/%0d qt %b fovr %b qovr %b: fcode %0d qcode %0d after %0d cycles",
                 f, q1, q2, qt, fovr, qovr, fcode, qcode, t_done);
    endtask

    // raise an override some cycles into a calibration
    task automatic raise_override(input int cycles, input bit frequency, input int value);
        repeat (cycles) @(posedge clk);
        if (frequency) begin
            fovr = 1'b1;
            fcode_in = 7'(value);
        end else begin
            qovr = 1'b1;
            qcode_in = 6'(value);
        end
    endtask

    initial begin
        $display("running the calibration logic test");
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // plain calibration at Qt = 4
        calibrate(42, 20, 20);
        check("fcode found", fcode == 7'd42);
        check("qcode found", qcode == 6'd20);
        check("done within 325 cycles", cal_done && t_done <= 325);
        check("detector off after done", !cal_en && !sel_q && !swap && !fall && in_sel == 4'b0001);
        check("frequency search at preset Q from T1", saw_fsearch && !saw_wrong_q_in_f && !saw_wrong_fsel);
        check("Q search from the Qt = 4 tap", saw_qsearch && !saw_wrong_qsel);
        check("first pass unswapped on the rising edge", !saw_swap_pass1 && !saw_fall_pass1 && !saw_fall_strobe_pass1);
        check("second pass swapped on the falling edge", saw_pass2 && !saw_noswap_pass2 && !saw_rise_strobe_pass2);
        check("one strobe a decision", strobes == 19);

        // unequal passes in both orders, rounded mean
        calibrate(100, 10, 13);
        check("fcode found again", fcode == 7'd100);
        check("mean of 10 and 13 is 12", qcode == 6'd12);
        calibrate(100, 13, 10);
        check("mean of 13 and 10 is 12", qcode == 6'd12);
        calibrate(5, 40, 45);
        check("mean of 40 and 45 is 43", fcode == 7'd5 && qcode == 6'd43);

        // Qt taps
        qt = 2'b10;
        calibrate(64, 30, 30);
        check("Q search from T-half at Qt = 8", saw_qsearch && !saw_wrong_qsel && qcode == 6'd30);
        qt = 2'b00;
        calibrate(64, 9, 9);
        check("Q search from T2 at Qt = 2", saw_qsearch && !saw_wrong_qsel && qcode == 6'd9);
        qt = 2'b11;
        calibrate(64, 25, 25);
        check("reserved Qt uses the Qt = 4 tap", saw_qsearch && !saw_wrong_qsel);
        qt = 2'b01;

        // frequency override alone: both searches run, the result follows FCODE_IN
        fovr = 1'b1;
        fcode_in = 7'd77;
        calibrate(10, 30, 30);
        check("frequency override runs both searches", saw_fsearch && saw_qsearch && qcode == 6'd30);
        check("frequency override holds fcode", fcode == 7'd77);
        fcode_in = 7'd78;
        repeat (2) @(posedge clk);
        check("fcode follows FCODE_IN after done", fcode == 7'd78);
        fovr = 1'b0;
        fcode_in = 7'd3;
        repeat (5) @(posedge clk);
        check("released frequency override keeps fcode", fcode == 7'd78 && cal_done);

        // Q override alone: the frequency search runs at the preset Q, the Q search is skipped
        qovr = 1'b1;
        qcode_in = 6'd50;
        calibrate(90, 20, 20);
        check("Q override skips the Q search", saw_fsearch && !saw_qsearch);
        check("Q override keeps the preset in the frequency search", !saw_wrong_q_in_f && fcode == 7'd90);
        check("Q override holds qcode", qcode == 6'd50);
        qovr = 1'b0;
        repeat (5) @(posedge clk);
        check("released Q override keeps qcode", qcode == 6'd50 && cal_done);

        // both overrides: straight to done
        fovr = 1'b1;
        qovr = 1'b1;
        fcode_in = 7'd11;
        qcode_in = 6'd22;
        calibrate(90, 20, 20);
        check("both overrides skip both searches", !saw_fsearch && !saw_qsearch && t_done < 10);
        check("both overrides give both codes", fcode == 7'd11 && qcode == 6'd22);
        fovr = 1'b0;
        qovr = 1'b0;

        // Q override raised during the frequency search
        fork
            calibrate(60, 15, 15);
            raise_override(60, 1'b0, 5);
        join
        check("Q override during the search keeps the preset there", saw_fsearch && !saw_wrong_q_in_f && fcode == 7'd60);
        check("Q override during the search skips the Q search", !saw_qsearch && qcode == 6'd5);
        qovr = 1'b0;

        // frequency override raised during the Q search
        fork
            calibrate(60, 15, 15);
            raise_override(200, 1'b1, 99);
        join
        check("frequency override during the Q search leaves it unchanged", saw_qsearch && qcode == 6'd15);
        check("frequency override applies at done", fcode == 7'd99);
        fovr = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
