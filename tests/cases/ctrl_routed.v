// galia_ctrl as ORFS writes a routed netlist (6_final.v), made small by hand
module galia_ctrl (DOUT_EN,
    FAST,
    FAST_B,
    PD,
    PD_B,
    RANGE,
    SLOW,
    SLOW_B,
    TR,
    TRIM);
 output DOUT_EN;
 output FAST;
 output FAST_B;
 input PD;
 output PD_B;
 input RANGE;
 output SLOW;
 output SLOW_B;
 output [3:0] TR;
 input [3:0] TRIM;

 wire net1;
 wire \range_b[0] ;

 sg13g2_inv_1 _0_ (.Y(PD_B),
    .A(PD));
 sg13g2_inv_1 _1_ (.Y(\range_b[0] ),
    .A(RANGE));
 /* FAST and SLOW only while powered up */
 sg13g2_nor2_1 _2_ (.A(\range_b[0] ),
    .B(PD),
    .Y(FAST));
 sg13g2_nor2_1 _3_ (.A(RANGE), .B(PD), .Y(SLOW));
 sg13g2_inv_1 _4_ (.Y(FAST_B), .A(FAST));
 sg13g2_inv_1 _5_ (.Y(SLOW_B), .A(SLOW));
 sg13g2_buf_1 \dout.en (.A(PD_B),
    .X(DOUT_EN));
 // trim lines only while powered up
 sg13g2_nor2b_1 _6_ (.A(PD),
    .B_N(TRIM[0]),
    .Y(TR[0]));
 sg13g2_nor2b_1 _7_ (.A(PD), .B_N(TRIM[1]), .Y(TR[1]));
 sg13g2_nor2b_1 _8_ (.A(PD), .B_N(TRIM[2]), .Y(TR[2]));
 sg13g2_nor2b_1 _9_ (.Y(TR[3]),
    .A(PD),
    .B_N(TRIM[3]));
endmodule
