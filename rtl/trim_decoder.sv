module trim_decoder (
    input  logic [4:0]  trim,
    input  logic        range,
    output logic [31:0] sel,
    output logic        rsel,
    output logic        rselb
);

    always_comb begin
        sel = '0;
        sel[trim] = 1'b1;
    end

    assign rsel  = range;
    assign rselb = ~range;

endmodule
