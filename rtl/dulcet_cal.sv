// Calibration state machine
`timescale 1ns / 1ps

module dulcet_cal #(
    parameter int START_CYCLES  = 20,
    parameter int FSETTLE       = 14,
    parameter int QSETTLE       = 15,
    parameter int DONE_CYCLES   = 1,
    parameter logic [5:0] QPRESET = 6'd18
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic [1:0] qt,
    input  logic       fovr,
    input  logic [6:0] fcode_in,
    input  logic       qovr,
    input  logic [5:0] qcode_in,
    output logic [6:0] fcode,
    output logic [5:0] qcode,
    output logic       cal_done,
    output logic       bias_en,
    output logic       cal_en,
    output logic       sel_q,
    output logic       swap,
    output logic       cmp_en,
    output logic [1:0] qt_sel
);

    typedef enum logic [2:0] {
        IDLE,
        START,
        FSEARCH,
        QSEARCH,
        DONE,
        HOLD
    } state_t;

    state_t     state;
    logic       en_meta;
    logic       en_sync;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic       pass;
    logic [5:0] qfirst;
    logic       clear_bit;

    // synchronise enable
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // decode Qt; the reserved code 11 gives Qt = 4
    always_comb qt_sel = (qt == 2'b11) ? 2'b01 : qt;

    // the second Q pass reads the comparator inverted
    always_comb clear_bit = cmp ^ (state == QSEARCH && pass);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= '0;
            pass      <= 1'b0;
            qfirst    <= '0;
            fcode     <= '0;
            qcode     <= QPRESET;
        end else if (!en_sync) begin
            state <= IDLE;
            count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    state <= START;
                    count <= '0;
                end

                START: begin
                    if (count == START_CYCLES - 1) begin
                        count <= '0;
                        if (!fovr) begin
                            state     <= FSEARCH;
                            bit_index <= 3'd6;
                            fcode     <= 7'b100_0000;
                        end else if (!qovr) begin
                            state     <= QSEARCH;
                            bit_index <= 3'd5;
                            pass      <= 1'b0;
                            qcode     <= 6'b10_0000;
                        end else begin
                            state <= DONE;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // trial bit set, settle, then decide on the comparator
                FSEARCH: begin
                    if (count == FSETTLE) begin
                        count <= '0;
                        if (clear_bit) fcode[bit_index] <= 1'b0;
                        if (bit_index == 0) begin
                            if (!qovr) begin
                                state     <= QSEARCH;
                                bit_index <= 3'd5;
                                pass      <= 1'b0;
                                qcode     <= 6'b10_0000;
                            end else begin
                                state <= DONE;
                            end
                        end else begin
                            bit_index            <= bit_index - 1'b1;
                            fcode[bit_index - 1] <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                QSEARCH: begin
                    if (count == QSETTLE) begin
                        count <= '0;
                        if (bit_index == 0) begin
                            if (!pass) begin
                                qfirst    <= {qcode[5:1], qcode[0] & ~clear_bit};
                                pass      <= 1'b1;
                                bit_index <= 3'd5;
                                qcode     <= 6'b10_0000;
                            end else begin
                                qcode <= 6'((7'(qfirst) + 7'({qcode[5:1], qcode[0] & ~clear_bit}) + 7'd1) >> 1);
                                pass  <= 1'b0;
                                state <= DONE;
                            end
                        end else begin
                            if (clear_bit) qcode[bit_index] <= 1'b0;
                            bit_index            <= bit_index - 1'b1;
                            qcode[bit_index - 1] <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DONE: begin
                    if (count == DONE_CYCLES - 1) begin
                        count <= '0;
                        state <= HOLD;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;
            endcase

            // overrides load the code registers, so a released override keeps its value
            if (fovr) fcode <= fcode_in;
            if (qovr) qcode <= qcode_in;
        end
    end

    always_comb begin
        bias_en  = en_sync;
        cal_en   = (state == START) || (state == FSEARCH) || (state == QSEARCH);
        sel_q    = (state == QSEARCH);
        swap     = (state == QSEARCH) && pass;
        cal_done = (state == HOLD);
    end

    // comparator clock enable changes only while the clock is low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) cmp_en <= 1'b0;
        else        cmp_en <= (state == FSEARCH) || (state == QSEARCH);
    end

endmodule
