`timescale 1ns / 1ps
`default_nettype none

module slope_control_reset;

    localparam int HELD = 32;
    localparam int RELEASED = 32;

    logic clk;
    logic rst_n;
    logic enable;
    logic start;
    logic cmp;
    wire wake, az, sample, sel_lo, sel_in, sel_hi, rst, done;
    wire [10:0] code;
    wire [18:0] outputs = {code, done, rst, sel_hi, sel_in, sel_lo, sample, az, wake};

    int vectors = 0;
    int bits = 0;
    int unknown = 0;

    slope_control dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (enable),
        .start  (start),
        .cmp    (cmp),
        .wake   (wake),
        .az     (az),
        .sample (sample),
        .sel_lo (sel_lo),
        .sel_in (sel_in),
        .sel_hi (sel_hi),
        .rst    (rst),
        .done   (done),
        .code   (code)
    );

    task automatic count_unknown(input string when);
        vectors++;
        for (int k = 0; k < 19; k++) begin
            bits++;
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN %s: output bit %0d is %b", when, k, outputs[k]);
            end
        end
    endtask

    initial begin
        // reset held while every other input is unknown or toggling through unknown
        rst_n = 1'b0;
        for (int k = 0; k < HELD; k++) begin
            clk = (k % 3 == 0) ? 1'bx : k[0];
            enable = 1'bx;
            start = 1'bx;
            cmp = 1'bx;
            #100;
            count_unknown($sformatf("reset held, step %0d", k));
        end

        // released with the pins at their idle levels and the clock running
        clk = 1'b0;
        enable = 1'b0;
        start = 1'b0;
        cmp = 1'b0;
        #100;
        rst_n = 1'b1;
        for (int k = 0; k < RELEASED; k++) begin
            #125 clk = 1'b1;
            #125 clk = 1'b0;
            count_unknown($sformatf("clock %0d after release", k));
        end

        $display("slope_control_reset: %0d vectors, %0d output bits, %0d unknown", vectors, bits, unknown);
        $finish;
    end

endmodule

`default_nettype wire
