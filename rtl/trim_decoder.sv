module trim_decoder (
    input  logic [4:0]  trim,
    input  logic        range,
    input  logic        wake,
    output logic [31:0] sel,
    output logic        rsel,
    output logic        rselb
);

    logic [4:0] trim_awake;
    logic       range_awake;

    pin_gate gate (
        .pins  ({range, trim}),
        .wake  (wake),
        .gated ({range_awake, trim_awake})
    );

    always_comb begin
        sel = '0;
        sel[trim_awake] = 1'b1;
    end

    assign rsel  = range_awake;
    assign rselb = ~range_awake;

endmodule

// each pin meets wake in its first gate, so a pin left floating in sleep draws no crowbar current;
// synthesis keeps this module apart so that no other gate reaches a pin
(* keep_hierarchy *)
module pin_gate (
    input  logic [5:0] pins,
    input  logic       wake,
    output logic [5:0] gated
);

    assign gated = pins & {6{wake}};

endmodule
