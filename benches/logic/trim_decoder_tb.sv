`default_nettype none

// switch gates at x or z leave a switch in an unknown state, which counts as a failure
module tap_mux_model (
    input  wire [31:0] sel,
    output int         closed,
    output int         tap,
    output logic       unknown
);

    always_comb begin
        closed = 0;
        tap = -1;
        unknown = 1'b0;
        for (int k = 0; k < 32; k++) begin
            if (sel[k] === 1'b1) begin
                closed = closed + 1;
                if (tap < 0)
                    tap = k;
            end else if (sel[k] !== 1'b0) begin
                unknown = 1'b1;
            end
        end
    end

endmodule

// node 1 is the range-1 ladder node (ladder_6), node 0 the range-0 node (ladder_64)
module gain_ladder_model (
    input  wire  rsel,
    input  wire  rselb,
    output int   closed,
    output int   node,
    output logic unknown
);

    always_comb begin
        closed = 0;
        node = -1;
        unknown = (rsel !== 1'b0 && rsel !== 1'b1) || (rselb !== 1'b0 && rselb !== 1'b1);
        if (rselb === 1'b1) begin
            closed = closed + 1;
            node = 0;
        end
        if (rsel === 1'b1) begin
            closed = closed + 1;
            node = 1;
        end
    end

endmodule

module trim_decoder_tb;

    logic [4:0]  trim;
    logic        range;
    wire  [31:0] sel;
    wire         rsel;
    wire         rselb;

    int   tap_closed;
    int   tap;
    logic tap_unknown;
    int   node_closed;
    int   node;
    logic node_unknown;

    int vectors = 0;
    int checks = 0;
    int failures = 0;

    trim_decoder dut (
        .trim  (trim),
        .range (range),
        .wake  (1'b1),
        .sel   (sel),
        .rsel  (rsel),
        .rselb (rselb)
    );

    tap_mux_model taps (
        .sel     (sel),
        .closed  (tap_closed),
        .tap     (tap),
        .unknown (tap_unknown)
    );

    gain_ladder_model ladder (
        .rsel    (rsel),
        .rselb   (rselb),
        .closed  (node_closed),
        .node    (node),
        .unknown (node_unknown)
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL code %0d range %0d: %s", trim, range, what);
    endtask

    initial begin
        for (int r = 0; r < 2; r++) begin
            for (int code = 0; code < 32; code++) begin
                trim = code[4:0];
                range = r[0];
                #1;
                vectors++;

                // decoder outputs
                checks++;
                if (sel !== 32'd1 << code)
                    fail($sformatf("sel = %h, expected %h", sel, 32'd1 << code));
                checks++;
                if (rsel !== r[0] || rselb !== !r[0])
                    fail($sformatf("rsel = %b, rselb = %b", rsel, rselb));

                // tap switches
                checks++;
                if (tap_unknown)
                    fail("a tap switch gate is unknown");
                else if (tap_closed == 0)
                    fail("no tap reaches vtap");
                else if (tap_closed > 1)
                    fail($sformatf("%0d taps are shorted together at vtap", tap_closed));
                else if (tap != code)
                    fail($sformatf("tap t%0d reaches vtap", tap));

                // range switches
                checks++;
                if (node_unknown)
                    fail("a range switch gate is unknown");
                else if (node_closed == 0)
                    fail("no ladder node drives fb");
                else if (node_closed > 1)
                    fail("both ladder nodes drive fb");
                else if (node != r)
                    fail($sformatf("the range-%0d node drives fb", node));
            end
        end

        $display("trim_decoder_tb: %0d vectors, %0d checks, %0d failures", vectors, checks, failures);
        $finish;
    end

endmodule

`default_nettype wire
