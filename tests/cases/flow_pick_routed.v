module pick (code,
    off,
    sel);
 input code;
 input off;
 output [1:0] sel;

 wire _0_;

 sky130_fd_sc_hd__clkinv_1 _1_ (.A(code),
    .Y(_0_));
 sky130_fd_sc_hd__nor2_2 _2_ (.A(off),
    .B(code),
    .Y(sel[0]));
 sky130_fd_sc_hd__nor2_1 _3_ (.A(_0_),
    .B(off),
    .Y(sel[1]));
endmodule
