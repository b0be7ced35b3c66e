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
    output logic       fall,
    output logic       cmp_en,
    output logic [3:0] in_sel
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
    logic [5:0] qlast;
    logic       clear_bit;
    logic       second_pass;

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

    // read the second Q pass inverted
    always_comb second_pass = (state == QSEARCH) && pass;
    always_comb clear_bit = cmp ^ second_pass;

    // last bit of the pass in progress
    assign qlast = {qcode[5:1], qcode[0] & ~clear_bit};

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
            pass  <= 1'b0;
        end else begin
            case (state)
                // both overrides skip both searches
                IDLE: begin
                    count <= '0;
                    if (fovr && qovr) begin
                        state <= DONE;
                    end else begin
                        state <= START;
                        qcode <= QPRESET;
                    end
                end

                // the frequency search always runs at the preset Q
                START: begin
                    if (count == 5'(START_CYCLES - 1)) begin
                        count     <= '0;
                        state     <= FSEARCH;
                        bit_index <= 3'd6;
                        fcode     <= 7'b100_0000;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // set the trial bit, settle, then decide on the comparator
                FSEARCH: begin
                    if (count == 5'(FSETTLE)) begin
                        count <= '0;
                        if (clear_bit) fcode[bit_index] <= 1'b0;
                        if (bit_index == 0) begin
                            if (qovr) begin
                                state <= DONE;
                            end else begin
                                state     <= QSEARCH;
                                bit_index <= 3'd5;
                                pass      <= 1'b0;
                                qcode     <= 6'b10_0000;
                            end
                        end else begin
                            bit_index            <= bit_index - 1'b1;
                            fcode[bit_index - 1] <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // two passes, the second with the reference swapped; keep the rounded mean
                QSEARCH: begin
                    if (count == 5'(QSETTLE)) begin
                        count <= '0;
                        if (bit_index == 0) begin
                            if (!pass) begin
                                qfirst    <= qlast;
                                pass      <= 1'b1;
                                bit_index <= 3'd5;
                                qcode     <= 6'b10_0000;
                            end else begin
                                qcode <= 6'((7'(qfirst) + 7'(qlast) + 7'd1) >> 1);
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
                    if (count == 5'(DONE_CYCLES - 1)) begin
                        count <= '0;
                        state <= HOLD;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;
            endcase

            // follow the override inputs from DONE on, so a released override keeps its value
            if (state == DONE || state == HOLD) begin
                if (fovr) fcode <= fcode_in;
                if (qovr) qcode <= qcode_in;
            end
        end
    end

    // controls of the analog blocks
    always_comb begin
        bias_en  = en_sync;
        cal_en   = (state == START) || (state == FSEARCH) || (state == QSEARCH);
        sel_q    = (state == QSEARCH);
        swap     = second_pass;
        cal_done = (state == HOLD);
    end

    // filter input: INP/INN, T-half, T1 or T2; the Q search takes the tap for Qt (11 gives 4)
    always_comb begin
        in_sel = 4'b0001;
        if (state == START || state == FSEARCH) begin
            in_sel = 4'b0100;
        end else if (state == QSEARCH) begin
            case (qt)
                2'b00:   in_sel = 4'b1000;
                2'b10:   in_sel = 4'b0010;
                default: in_sel = 4'b0100;
            endcase
        end
    end

    // Strobe the comparator once a decision, in the last settling cycle: on its rising edge,
    // or half a period later on its falling edge in the second Q pass. cmp_en_rise changes
    // only while the clock is low, so its gated clock has no glitch.
    logic last_cycle;
    logic cmp_en_rise;
    logic cmp_en_fall;

    always_comb last_cycle = (state == FSEARCH && count == 5'(FSETTLE - 1))
                          || (state == QSEARCH && count == 5'(QSETTLE - 1));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_en_rise <= 1'b0;
            fall        <= 1'b0;
        end else begin
            cmp_en_rise <= last_cycle && !second_pass;
            fall        <= second_pass;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_en_fall <= 1'b0;
        else        cmp_en_fall <= last_cycle && second_pass;
    end

    // cmp_en_fall rises at the rising clock edge, as the inverted clock falls. A race there can
    // start an evaluation at that edge, which the strobe half a period later overwrites.
    always_comb cmp_en = fall ? cmp_en_fall : cmp_en_rise;

endmodule
