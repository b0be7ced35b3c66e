// Packed wrapper for d_cosim
`timescale 1ns / 1ps

module dulcet_cal_cosim (
    input  logic [20:0] din,
    output logic [23:0] dout
);

    logic [20:0] known;

    // read unknown as 0
    // The bridge reports an input between its thresholds as unknown, and 0 to X to 1 would
    // count as two rising clock edges.
    always_comb begin
        for (int i = 0; i < 21; i++) known[i] = (din[i] === 1'b1);
    end

    dulcet_cal calibration (
        .clk      (known[0]),
        .rst_n    (known[1]),
        .en       (known[2]),
        .cmp      (known[3]),
        .qt       (known[5:4]),
        .fovr     (known[6]),
        .fcode_in (known[13:7]),
        .qovr     (known[14]),
        .qcode_in (known[20:15]),
        .fcode    (dout[6:0]),
        .qcode    (dout[12:7]),
        .cal_done (dout[13]),
        .bias_en  (dout[14]),
        .cal_en   (dout[15]),
        .sel_q    (dout[16]),
        .swap     (dout[17]),
        .cmp_en   (dout[18]),
        .fall     (dout[19]),
        .in_sel   (dout[23:20])
    );

endmodule
