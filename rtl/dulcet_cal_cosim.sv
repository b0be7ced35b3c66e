// Packed wrapper for d_cosim
`timescale 1ns / 1ps

module dulcet_cal_cosim (
    input  logic [20:0] din,
    output logic [23:0] dout
);

    dulcet_cal calibration (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .en       (din[2]),
        .cmp      (din[3]),
        .qt       (din[5:4]),
        .fovr     (din[6]),
        .fcode_in (din[13:7]),
        .qovr     (din[14]),
        .qcode_in (din[20:15]),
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
