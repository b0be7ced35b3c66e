// Calibration logic reset test
`timescale 1ns / 1ps

module tb_reset;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       cmp;
    logic [1:0] qt;
    logic       fovr;
    logic [6:0] fcode_in;
    logic       qovr;
    logic [5:0] qcode_in;
    logic [6:0] fcode;
    logic [5:0] qcode;
    logic       cal_done, bias_en, cal_en, sel_q, swap, fall, cmp_en;
    logic [3:0] in_sel;

    dulcet_cal dut (.*);

    localparam int WIDTH = 24;
    localparam logic [WIDTH-1:0] RESET_VALUE = {7'd0, 6'd18, 7'b0, 4'b0001};

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown_bits = '0;
    integer seed = 20261;
    int failed = 0;
    int samples = 0;
    int reported = 0;

    always_comb outputs = {fcode, qcode, cal_done, bias_en, cal_en, sel_q, swap, fall, cmp_en, in_sel};

    // Record unknown output bits, and compare with the reset value while reset is held
    task automatic sample(input string phase, input bit in_reset);
        samples++;
        for (int i = 0; i < WIDTH; i++) begin
            if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
        end
        if ($isunknown(outputs) || (in_reset && outputs !== RESET_VALUE)) begin
            failed++;
            if (reported < 10) begin
                reported++;
                $display("FAIL %s at %0t ns: fcode %b qcode %b done %b bias %b cal %b sel_q %b swap %b fall %b cmp_en %b in_sel %b",
                         phase, $time, fcode, qcode, cal_done, bias_en, cal_en, sel_q, swap, fall, cmp_en, in_sel);
            end
        end
    endtask

    // Drive every input to a random defined value
    task automatic randomise_inputs();
        en       = 1'($random(seed));
        cmp      = 1'($random(seed));
        qt       = 2'($random(seed));
        fovr     = 1'($random(seed));
        fcode_in = 7'($random(seed));
        qovr     = 1'($random(seed));
        qcode_in = 6'($random(seed));
    endtask

    initial begin
        $display("running the reset test");

        // Start with every input unknown, then assert reset
        {clk, rst_n, en, cmp, qt, fovr, fcode_in, qovr, qcode_in} = 'x;
        #10;
        rst_n = 1'b0;
        #10;
        sample("reset with unknown inputs", 1'b1);
        for (int step = 0; step < 20; step++) begin
            #250;
            clk = ~clk;
            sample("reset with unknown inputs and clock", 1'b1);
        end

        // Toggle the clock and every input under reset
        clk = 1'b0;
        for (int step = 0; step < 400; step++) begin
            #125;
            randomise_inputs();
            #125;
            if (step % 2 == 0) clk = ~clk;
            sample("reset with toggling inputs", 1'b1);
            #125;
            {en, cmp, qt, fovr, fcode_in, qovr, qcode_in} = 'x;
            #125;
            if (step % 2 == 1) clk = ~clk;
            sample("reset with unknown inputs after toggling", 1'b1);
        end
        $display("reset held: %0d samples, %0d unknown bits", samples, $countones(unknown_bits));

        // Release reset with defined inputs and a free-running clock
        en = 1'b0;
        cmp = 1'b0;
        qt = 2'b01;
        fovr = 1'b0;
        qovr = 1'b0;
        fcode_in = 7'd0;
        qcode_in = 6'd0;
        clk = 1'b0;
        #200;
        rst_n = 1'b1;
        #100;
        sample("release", 1'b1);
        fork
            forever #500 clk = ~clk;
        join_none

        // Calibrate with a random comparator, then with random overrides, both from defined inputs
        repeat (5) @(posedge clk);
        en = 1'b1;
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge clk);
            cmp = 1'($random(seed));
            #100 sample("calibration after release", 1'b0);
        end
        if (cal_done !== 1'b1) begin
            failed++;
            $display("FAIL no CAL_DONE after release");
        end
        for (int cycle = 0; cycle < 200; cycle++) begin
            @(negedge clk);
            randomise_inputs();
            #100 sample("random inputs after release", 1'b0);
        end

        $display("reset test: %0d samples, %0d failed, %0d unknown output bits", samples, failed,
                 $countones(unknown_bits));
        $display("result reset failures %0d unknown %0d", failed, $countones(unknown_bits));
        $finish;
    end

endmodule
