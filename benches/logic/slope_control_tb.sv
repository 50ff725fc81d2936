`timescale 1ns / 1ps
`default_nettype none

module slope_control_tb;

    // clocks from the ramp's release to the clock that stores the count, past the comparator's edge
    localparam int LATENCY = 3;
    localparam int WAKE_CLOCKS = 512;
    localparam int LIMIT = 4095;
    localparam int NEVER = -1;
    localparam int ALWAYS = -2;
    localparam int BLANK = 8;
    localparam int RANDOM_TRIPLES = 120;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b1;
    logic start = 1'b0;
    logic cmp = 1'b0;
    wire wake, az, sample, sel_lo, sel_in, sel_hi, rst, done;
    wire [10:0] code;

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

    always #125 clk = ~clk;

    int conversions = 0;
    int checks = 0;
    int failures = 0;

    // crossing delays of the comparator stand-in, in clocks after the ramp's release
    int trip_lo, trip_in, trip_hi;

    // what the stand-in saw, for the checks
    int phases_seen;
    int order [3];
    int selected;
    logic bad_select;
    logic bad_release;
    longint wake_rise, first_az;
    longint last_change = -1000;
    int close_changes;

    // the analog benches take the outputs through d_cosim with a 480 ns delay, which needs every
    // change of an output at least two clocks after the one before
    always @(wake or az or sample or sel_lo or sel_in or sel_hi or rst or done or code) begin
        if ($time != last_change && $time - last_change < 500)
            close_changes++;
        last_change = $time;
    end

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL conversion %0d (%0d %0d %0d): %s", conversions, trip_lo, trip_in, trip_hi, what);
        end
    endtask

    // a comparator high through the blank crosses at its end
    function automatic int stored(input int trip);
        if (trip == ALWAYS)
            return BLANK;
        if (trip == NEVER || trip + LATENCY > LIMIT)
            return LIMIT;
        return trip + LATENCY;
    endfunction

    function automatic int expected(input int lo, input int in, input int hi);
        longint numerator, denominator;
        if (in <= lo)
            return 0;
        if (hi <= lo || in - lo >= 2 * (hi - lo))
            return 2047;
        numerator = 1024 * longint'(in - lo);
        denominator = hi - lo;
        return int'(numerator / denominator);
    endfunction

    // comparator stand-in: the selected level sets the crossing, as the analog sampler does
    always @(posedge clk) begin
        if (sel_lo + sel_in + sel_hi > 1)
            bad_select <= 1'b1;
        if (sel_lo)
            selected <= 0;
        else if (sel_in)
            selected <= 1;
        else if (sel_hi)
            selected <= 2;
        if (az && first_az < 0)
            first_az <= $time;
    end

    always @(posedge wake)
        wake_rise = $time;

    always @(negedge rst) begin
        int delay;
        if (az || sample || sel_lo || sel_in || sel_hi)
            bad_release = 1'b1;
        if (phases_seen < 3)
            order[phases_seen] = selected;
        phases_seen++;
        case (selected)
            0: delay = trip_lo;
            1: delay = trip_in;
            default: delay = trip_hi;
        endcase
        // the comparator chatters for a few clocks after the release, as it does while top floats at its
        // trip point, then sits low until its crossing
        if (delay != ALWAYS) begin
            fork
                begin
                    repeat (9) #90 cmp = ~cmp;
                    cmp = 1'b0;
                end
            join_none
        end
        if (delay >= 0) begin
            repeat (delay) @(posedge clk);
            #40 if (!rst)
                cmp = 1'b1;
        end
    end

    always @(posedge rst)
        #60 cmp = 1'b1;

    task automatic convert(input int lo, input int in, input int hi, input logic from_sleep, input logic restart);
        int want;
        trip_lo = lo;
        trip_in = in;
        trip_hi = hi;
        phases_seen = 0;
        bad_select = 1'b0;
        bad_release = 1'b0;
        first_az = -1;
        close_changes = 0;
        enable = !from_sleep;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // a second start inside the conversion is ignored
        if (restart) begin
            repeat (700) @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
        end

        // done falls on the clock after the start is taken, and rises with the new code
        repeat (2) @(negedge clk);
        check(done === 1'b0, "done did not fall after the start");
        while (!done)
            @(negedge clk);
        want = expected(stored(lo), stored(in), stored(hi));
        conversions++;
        check(code === 11'(want), $sformatf("code %0d, expected %0d", code, want));
        check(phases_seen == 3, $sformatf("%0d ramp releases, expected 3", phases_seen));
        check(order[0] == 0 && order[1] == 1 && order[2] == 2,
              $sformatf("phase order %0d %0d %0d, expected lo in hi", order[0], order[1], order[2]));
        check(!bad_select, "more than one input switch closed");
        check(!bad_release, "the ramp was released with a switch still closed");
        check(wake === !from_sleep, "wake did not return to its mode's level after the conversion");
        check(!from_sleep || first_az - wake_rise >= longint'(WAKE_CLOCKS) * 250,
              $sformatf("first auto-zero %0d ns after wake rose", first_az - wake_rise));
        repeat (3) @(negedge clk);
        check(done === 1'b1 && code === 11'(want), "done or code did not hold after the conversion");
        check(close_changes == 0, $sformatf("%0d output changes came within two clocks of the one before", close_changes));
    endtask

    initial begin
        int seed;
        int lo, in, hi;
        seed = 20261224;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // plain and edge cases, in continuous mode
        convert(300, 1100, 1900, 1'b0, 1'b0);
        convert(300, 300, 1900, 1'b0, 1'b0);
        convert(300, 299, 1900, 1'b0, 1'b0);
        convert(300, 301, 1900, 1'b0, 1'b0);
        convert(300, 1899, 1900, 1'b0, 1'b0);
        convert(300, 3499, 1900, 1'b0, 1'b0);
        convert(300, 3500, 1900, 1'b0, 1'b0);
        convert(300, NEVER, 1900, 1'b0, 1'b0);
        convert(300, 1100, NEVER, 1'b0, 1'b0);
        convert(NEVER, 1100, 1900, 1'b0, 1'b0);
        convert(1900, 1100, 300, 1'b0, 1'b0);
        convert(500, 900, 500, 1'b0, 1'b0);
        convert(300, ALWAYS, 1900, 1'b0, 1'b0);

        // on demand from sleep, once with a start pulse inside the conversion
        convert(320, 1200, 2000, 1'b1, 1'b0);
        convert(250, 1700, 1800, 1'b1, 1'b1);

        // random triples over the converter's counts
        for (int k = 0; k < RANDOM_TRIPLES; k++) begin
            lo = 150 + $urandom(seed) % 400;
            hi = lo + 1024 + $urandom % 1400;
            in = $urandom % 4000;
            seed = seed + 1;
            convert(lo, in, hi, 1'b0, 1'b0);
        end

        $display("slope_control_tb: %0d conversions, %0d checks, %0d failures", conversions, checks, failures);
        $finish;
    end

endmodule

`default_nettype wire
