`default_nettype none

module trim_decoder_reset;

    logic [4:0]  trim;
    logic        range;
    logic        wake;
    wire  [31:0] sel;
    wire         rsel;
    wire         rselb;
    wire  [33:0] outputs = {rselb, rsel, sel};

    int vectors = 0;
    int bits = 0;
    int unknown = 0;

    trim_decoder dut (
        .trim  (trim),
        .range (range),
        .wake  (wake),
        .sel   (sel),
        .rsel  (rsel),
        .rselb (rselb)
    );

    // every vector starts again from unknown inputs, as the pins are at power-up
    initial begin
        for (int vector = 0; vector < 64; vector++) begin
            trim = 'x;
            range = 1'bx;
            wake = 1'bx;
            #1;

            {range, trim} = vector[5:0];
            wake = 1'b1;
            #1;
            vectors++;

            for (int k = 0; k < 34; k++) begin
                bits++;
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                    unknown++;
                    $display("UNKNOWN code %0d range %0d: output bit %0d is %b", trim, range, k, outputs[k]);
                end
            end
        end

        $display("trim_decoder_reset: %0d vectors, %0d output bits, %0d unknown", vectors, bits, unknown);
        $finish;
    end

endmodule

`default_nettype wire
