// deliberate test bug: trim[0] and trim[4] trade places in the select
module trim_decoder (
    input  logic [4:0]  trim,
    input  logic        range,
    input  logic        wake,
    output logic [31:0] sel,
    output logic        rsel,
    output logic        rselb
);

    wire [4:0] trim_awake = trim & {5{wake}};
    wire range_awake = range & wake;

    always_comb begin
        sel = '0;
        sel[{trim_awake[0], trim_awake[3:1], trim_awake[4]}] = 1'b1;
    end

    assign rsel  = range_awake;
    assign rselb = ~range_awake;

endmodule
