// deliberate test bug: trim[0] and trim[4] trade places in the select
module trim_decoder (
    input  logic [4:0]  trim,
    input  logic        range,
    output logic [31:0] sel,
    output logic        rsel,
    output logic        rselb
);

    always_comb begin
        sel = '0;
        sel[{trim[0], trim[3:1], trim[4]}] = 1'b1;
    end

    assign rsel  = range;
    assign rselb = ~range;

endmodule
