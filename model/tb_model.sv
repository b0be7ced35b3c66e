// Calibration in the real-number model
`timescale 1ns / 1ps

module tb_model;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [1:0] qt;
    logic       cmp;
    logic [6:0] fcode;
    logic [5:0] qcode;
    logic       cal_done;
    logic       bias_en, cal_en, sel_q, swap, fall, cmp_en;
    logic [3:0] in_sel;

    string  params_path;
    string  ringdown_path;
    string  sweep_path;
    integer sweep_file;
    real    vos_scale;
    integer qtarget;
    integer ringdown_file;
    real    t_done;

    dulcet_cal cal (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .qt(qt),
        .fovr(1'b0), .fcode_in(7'd0), .qovr(1'b0), .qcode_in(6'd0),
        .fcode(fcode), .qcode(qcode), .cal_done(cal_done),
        .bias_en(bias_en), .cal_en(cal_en), .sel_q(sel_q), .swap(swap),
        .fall(fall), .cmp_en(cmp_en), .in_sel(in_sel)
    );

    dulcet_model model (
        .clk(clk), .bias_en(bias_en), .cal_en(cal_en), .sel_q(sel_q), .swap(swap),
        .fall(fall), .cmp_en(cmp_en), .in_sel(in_sel), .fcode(fcode), .qcode(qcode),
        .cmp(cmp)
    );

    // clock rising at 0.5 us + n us, coherent with the reference sine from t = 0
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // record the end of the run on the 5 ns grid, between model steps
    initial begin
        #354000;
        forever begin
            $fwrite(ringdown_file, "%.9e %.9e\n", $realtime * 1e-9, model.v_bp);
            #5;
        end
    end

    initial begin
        // read the options
        if (!$value$plusargs("params=%s", params_path)) params_path = "";

        // With +sweep=FILE, write f0 and Q against both codes from the model's equations and stop.
        if ($value$plusargs("sweep=%s", sweep_path)) begin
            if (params_path != "") model.read_params(params_path);
            sweep_file = $fopen(sweep_path, "w");
            if (sweep_file == 0) $fatal(1, "tb_model: cannot write %s", sweep_path);
            for (int code = 0; code < 128; code++)
                $fwrite(sweep_file, "fcode %0d f0 %.6e\n", code, model.f0_of_code(code));
            for (int code = 0; code < 64; code++)
                $fwrite(sweep_file, "qcode %0d q %.6f\n", code, model.q_of_code(code));
            $fwrite(sweep_file, "lock %0d vos_limit %.6e\n", model.lock_code(), model.vos_limit());
            $fclose(sweep_file);
            $display("tb_model: sweep written to %s", sweep_path);
            $finish;
        end

        if (!$value$plusargs("ringdown=%s", ringdown_path)) $fatal(1, "tb_model: +ringdown=FILE is missing");
        if (!$value$plusargs("vos_scale=%f", vos_scale)) vos_scale = 0.0;
        if (!$value$plusargs("qt=%d", qtarget)) qtarget = 4;
        case (qtarget)
            2: qt = 2'b00;
            4: qt = 2'b01;
            8: qt = 2'b10;
            default: $fatal(1, "tb_model: Qt must be 2, 4 or 8, not %0d", qtarget);
        endcase
        ringdown_file = $fopen(ringdown_path, "w");
        if (ringdown_file == 0) $fatal(1, "tb_model: cannot write %s", ringdown_path);

        // set the parameters and the detector offset
        if (params_path != "") model.read_params(params_path);
        model.vos = vos_scale * model.vos_limit();
        $display("tb_model: Qt %0d, vos %.4f mV, lock code %0d, Q at the preset %.3f",
                 qtarget, model.vos * 1e3, model.lock_code(), model.q_of_code(18));

        // reset, then enable at 5 us as top_cal does
        #1000 rst_n = 1'b1;
        #4000 en = 1'b1;

        // calibrate
        t_done = 0.0;
        fork
            begin
                @(posedge cal_done);
                t_done = $realtime;
            end
            #355000;
        join_any
        disable fork;
        if (t_done == 0.0) begin
            $display("tb_model: no CAL_DONE by 360 us");
            $fatal(1, "tb_model: calibration did not finish");
        end
        $display("tb_model: CAL_DONE at %.1f us, fcode %0d, qcode %0d", t_done * 1e-3, fcode, qcode);

        // 20 mV pulse of 100 ns at INP/INN at 360 us
        #(360000.0 - $realtime);
        model.signal_in = 0.02;
        #100 model.signal_in = 0.0;
        #7900;
        $fclose(ringdown_file);

        $display("t_cal_us = %.3f", (t_done - 5000.0) * 1e-3);
        $display("fcode = %0d", fcode);
        $display("qcode = %0d", qcode);
        $display("vos_mv = %.6f", model.vos * 1e3);
        $display("f0_code_mhz = %.6f", model.omega_of(fcode, qcode) / (2.0 * 3.14159265358979) * 1e-6);
        $display("q_code = %.5f", model.q_of(fcode, qcode));
        $finish;
    end

endmodule
