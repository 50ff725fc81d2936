`timescale 1ns / 1ps

module slope_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        cmp,
    output logic        wake,
    output logic        az,
    output logic        sample,
    output logic        sel_lo,
    output logic        sel_in,
    output logic        sel_hi,
    output logic        rst,
    output logic        done,
    output logic [10:0] code
);

    localparam int WAKE_CLOCKS = 512;
    localparam int SAMPLE_CLOCKS = 128;
    localparam logic [11:0] COUNT_LIMIT = 12'd4095;
    localparam logic [11:0] BLANK_CLOCKS = 12'd8;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SAMPLE,
        OPEN_AZ,
        OPEN_SEL,
        OPEN_SAMPLE,
        COUNT,
        DIVIDE
    } state_t;

    typedef enum logic [1:0] {
        CLIP_NONE,
        CLIP_LOW,
        CLIP_HIGH
    } clip_t;

    typedef enum logic [1:0] {
        PHASE_LO,
        PHASE_IN,
        PHASE_HI
    } phase_t;

    state_t state;
    phase_t phase;
    clip_t clip;
    logic [11:0] counter;
    logic [11:0] count_lo;
    logic [11:0] count_in;
    logic [11:0] count_hi;
    logic [1:0] cmp_sync;
    logic start_last;
    logic busy;
    logic armed;
    logic finished;
    logic ready;
    logic [10:0] result;

    // restoring divider
    logic [12:0] remainder;
    logic [11:0] divisor;
    logic [10:0] quotient;
    logic [3:0] bit_index;

    wire start_edge = start && !start_last;
    wire tripped = cmp_sync[1];
    wire [12:0] doubled = {remainder[11:0], 1'b0};

    // an input switch closes two clocks after the bottom plate leaves vss, and opens two clocks before it returns
    wire selecting = (state == SAMPLE && counter > 12'd1) || state == OPEN_AZ;

    // the comparator is asynchronous to the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            cmp_sync <= {cmp_sync[0], cmp};
            start_last <= start;
        end
    end

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= PHASE_LO;
            counter <= '0;
            count_lo <= '0;
            count_in <= '0;
            count_hi <= '0;
            busy <= 1'b0;
            armed <= 1'b0;
            finished <= 1'b0;
            ready <= 1'b1;
            result <= '0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            bit_index <= '0;
            clip <= CLIP_NONE;
        end else begin
            case (state)
                // a start is taken from the second clock in idle, so done stays high for two clocks at least
                IDLE: begin
                    ready <= 1'b1;
                    if (start_edge && ready) begin
                        finished <= 1'b0;
                        busy <= 1'b1;
                        phase <= PHASE_LO;
                        counter <= '0;
                        if (enable)
                            state <= SAMPLE;
                        else
                            state <= SETTLE;
                    end
                end

                SETTLE: begin
                    counter <= counter + 12'd1;
                    if (counter == 12'(WAKE_CLOCKS - 1)) begin
                        counter <= '0;
                        state <= SAMPLE;
                    end
                end

                SAMPLE: begin
                    counter <= counter + 12'd1;
                    if (counter == 12'(SAMPLE_CLOCKS - 1)) begin
                        counter <= '0;
                        state <= OPEN_AZ;
                    end
                end

                // two clocks a step, so that no two output changes come closer than two clocks
                OPEN_AZ, OPEN_SEL, OPEN_SAMPLE: begin
                    counter <= counter + 12'd1;
                    armed <= 1'b0;
                    if (counter == 12'd1) begin
                        counter <= '0;
                        if (state == OPEN_AZ)
                            state <= OPEN_SEL;
                        else if (state == OPEN_SEL)
                            state <= OPEN_SAMPLE;
                        else
                            state <= COUNT;
                    end
                end

                // cmp counts only once it has been seen low after a blank of eight clocks, because the
                // comparator chatters while top floats at its trip point, until the bottom plate reaches vss;
                // cmp still high at the end of the blank is a crossing there (an input at or below vss)
                COUNT: begin
                    if (!tripped && counter >= BLANK_CLOCKS)
                        armed <= 1'b1;
                    if ((armed && tripped) || (!armed && tripped && counter == BLANK_CLOCKS)
                        || counter == COUNT_LIMIT) begin
                        counter <= '0;
                        case (phase)
                            PHASE_LO: begin
                                count_lo <= counter;
                                phase <= PHASE_IN;
                                state <= SAMPLE;
                            end
                            PHASE_IN: begin
                                count_in <= counter;
                                phase <= PHASE_HI;
                                state <= SAMPLE;
                            end
                            default: begin
                                count_hi <= counter;
                                busy <= 1'b0;
                                state <= DIVIDE;
                                bit_index <= 4'd11;
                            end
                        endcase
                    end else begin
                        counter <= counter + 12'd1;
                    end
                end

                // the clipped cases are decided first and applied at the end, so every division takes 12 clocks
                DIVIDE: begin
                    if (bit_index == 4'd11) begin
                        divisor <= count_hi - count_lo;
                        remainder <= {1'b0, count_in - count_lo};
                        quotient <= '0;
                        if (count_in <= count_lo)
                            clip <= CLIP_LOW;
                        else if (count_hi <= count_lo
                                 || {1'b0, count_in - count_lo} >= {count_hi - count_lo, 1'b0})
                            clip <= CLIP_HIGH;
                        else
                            clip <= CLIP_NONE;
                        bit_index <= 4'd10;
                    end else begin
                        if (bit_index == 4'd10) begin
                            if (remainder >= {1'b0, divisor}) begin
                                remainder <= remainder - {1'b0, divisor};
                                quotient <= {quotient[9:0], 1'b1};
                            end else begin
                                quotient <= {quotient[9:0], 1'b0};
                            end
                        end else begin
                            if (doubled >= {1'b0, divisor}) begin
                                remainder <= doubled - {1'b0, divisor};
                                quotient <= {quotient[9:0], 1'b1};
                            end else begin
                                remainder <= doubled;
                                quotient <= {quotient[9:0], 1'b0};
                            end
                        end
                        if (bit_index == 4'd0) begin
                            case (clip)
                                CLIP_LOW: result <= '0;
                                CLIP_HIGH: result <= 11'd2047;
                                default: result <= (doubled >= {1'b0, divisor}) ? {quotient[9:0], 1'b1}
                                                                               : {quotient[9:0], 1'b0};
                            endcase
                            finished <= 1'b1;
                            ready <= 1'b0;
                            state <= IDLE;
                        end else begin
                            bit_index <= bit_index - 4'd1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // every output is registered, so that no input reaches one through gates alone and all change on one edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake <= 1'b0;
            az <= 1'b0;
            sample <= 1'b0;
            sel_lo <= 1'b0;
            sel_in <= 1'b0;
            sel_hi <= 1'b0;
            rst <= 1'b1;
            done <= 1'b0;
            code <= '0;
        end else begin
            wake <= enable || busy;
            az <= state == SAMPLE;
            sample <= state == SAMPLE || state == OPEN_AZ || state == OPEN_SEL;
            sel_lo <= phase == PHASE_LO && selecting;
            sel_in <= phase == PHASE_IN && selecting;
            sel_hi <= phase == PHASE_HI && selecting;
            rst <= state != COUNT;
            done <= finished;
            code <= result;
        end
    end

endmodule
