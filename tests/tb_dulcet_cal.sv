// Calibration logic smoke test
`timescale 1ns / 1ps

module tb_dulcet_cal;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp;
    logic [1:0] qt = 2'b01;
    logic       fovr = 1'b0;
    logic [6:0] fcode_in = 7'd0;
    logic       qovr = 1'b0;
    logic [5:0] qcode_in = 6'd0;
    logic [6:0] fcode;
    logic [5:0] qcode;
    logic       cal_done, bias_en, cal_en, sel_q, swap, cmp_en;
    logic [1:0] qt_sel;

    int ftarget;
    int qtarget;
    int passed = 0;
    int failed = 0;
    int offset_q;
    int t_done;

    dulcet_cal dut (.*);

    always #500 clk = ~clk;

    // comparator stand-in: high when the code in search lies above its target; a Q offset adds
    // to the first pass and subtracts in the swapped second pass
    always @(posedge clk) begin
        if (!sel_q) cmp <= (int'(fcode) > ftarget);
        else        cmp <= ((int'(qcode) > qtarget + (swap ? -offset_q : offset_q)) ^ swap);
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

    task automatic calibrate(input int f, input int q, input int offset);
        ftarget  = f;
        qtarget  = q;
        offset_q = offset;
        en = 1'b0;
        repeat (4) @(posedge clk);
        en = 1'b1;
        t_done = 0;
        for (int cycle = 0; cycle < 400 && !cal_done; cycle++) begin
            @(posedge clk);
            t_done = cycle + 1;
        end
        $display("target f %0d q %0d offset %0d: fcode %0d qcode %0d after %0d cycles",
                 f, q, offset, fcode, qcode, t_done);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        calibrate(42, 20, 0);
        check("fcode found", fcode == 7'd42);
        check("qcode found", qcode == 6'd20);
        check("done within 325 cycles", cal_done && t_done <= 325);
        check("detector off after done", !cal_en && !sel_q && !swap);

        calibrate(100, 7, 3);
        check("fcode found again", fcode == 7'd100);
        check("Q offset cancelled", qcode == 6'd7);

        fovr = 1'b1;
        fcode_in = 7'd77;
        calibrate(10, 30, 0);
        check("override holds fcode", fcode == 7'd77);
        fovr = 1'b0;
        repeat (5) @(posedge clk);
        check("released override keeps fcode", fcode == 7'd77 && cal_done);

        qt = 2'b11;
        #1;
        check("reserved Qt gives 4", qt_sel == 2'b01);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
