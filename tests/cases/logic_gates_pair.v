module pair (
    input wire [1:0] a,
    output wire y
);

    wire vdd = 1'b1;
    wire vss = 1'b0;
    wire n5;

    test_nand2 Xcell1 (.B(a[1]), .A(a[0]), .VGND(vss), .VNB(vss), .VPB(vdd), .VPWR(vdd), .Y(n5));
    test_inv Xcell2 (.A(n5), .VGND(vss), .VNB(vss), .VPB(vdd), .VPWR(vdd), .Y(y));

endmodule
