// 6_final.v of galia_ctrl as make ctrl wrote it at commit 1b9b5e5, copied unchanged below this line
module galia_ctrl (DOUT_EN,
    FT,
    FT_B,
    PD,
    PD_B,
    RANGE,
    SLOW,
    SLOW_B,
    TURB,
    TURBO,
    TURB_B,
    TR,
    TRIM);
 output DOUT_EN;
 output FT;
 output FT_B;
 input PD;
 output PD_B;
 input RANGE;
 output SLOW;
 output SLOW_B;
 output TURB;
 input TURBO;
 output TURB_B;
 output [3:0] TR;
 input [3:0] TRIM;

 wire net8;
 wire net9;
 wire net10;
 wire net1;
 wire net2;
 wire net11;
 wire net12;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net7;
 wire net18;
 wire _00_;
 wire net29;

 sg13g2_inv_1 _01_ (.Y(net8),
    .A(net29));
 sg13g2_nor2b_1 _02_ (.A(net29),
    .B_N(net4),
    .Y(net14));
 sg13g2_nor2b_1 _03_ (.A(net29),
    .B_N(net3),
    .Y(net13));
 sg13g2_nor3_2 _04_ (.A(net2),
    .B(net1),
    .C(net7),
    .Y(net11));
 sg13g2_inv_8 _05_ (.Y(net12),
    .A(net11));
 sg13g2_nor2b_2 _06_ (.A(net29),
    .B_N(net7),
    .Y(net17));
 sg13g2_inv_2 _07_ (.Y(net18),
    .A(net17));
 sg13g2_nor2_1 _08_ (.A(net2),
    .B(net7),
    .Y(_00_));
 sg13g2_nor2_1 _09_ (.A(net29),
    .B(_00_),
    .Y(net9));
 sg13g2_or2_1 _10_ (.X(net10),
    .B(_00_),
    .A(net29));
 sg13g2_nor2b_1 _11_ (.A(net29),
    .B_N(net6),
    .Y(net16));
 sg13g2_nor2b_1 _12_ (.A(net29),
    .B_N(net5),
    .Y(net15));
 sg13g2_buf_1 input1 (.A(PD),
    .X(net1));
 sg13g2_buf_1 input2 (.A(RANGE),
    .X(net2));
 sg13g2_buf_1 input3 (.A(TRIM[0]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(TRIM[1]),
    .X(net4));
 sg13g2_buf_1 input5 (.A(TRIM[2]),
    .X(net5));
 sg13g2_buf_1 input6 (.A(TRIM[3]),
    .X(net6));
 sg13g2_buf_1 input7 (.A(TURBO),
    .X(net7));
 sg13g2_buf_1 output14 (.A(net13),
    .X(TR[0]));
 sg13g2_buf_1 output15 (.A(net14),
    .X(TR[1]));
 sg13g2_buf_1 output16 (.A(net15),
    .X(TR[2]));
 sg13g2_buf_1 output17 (.A(net16),
    .X(TR[3]));
 sg13g2_buf_8 place21 (.A(net9),
    .X(FT));
 sg13g2_buf_8 place22 (.A(net18),
    .X(TURB_B));
 sg13g2_buf_8 place23 (.A(net12),
    .X(SLOW_B));
 sg13g2_buf_16 place24 (.X(FT_B),
    .A(net10));
 sg13g2_buf_8 place25 (.A(net8),
    .X(DOUT_EN));
 sg13g2_buf_8 place26 (.A(net17),
    .X(TURB));
 sg13g2_buf_8 place27 (.A(net11),
    .X(SLOW));
 sg13g2_buf_8 place28 (.A(net8),
    .X(PD_B));
 sg13g2_buf_1 place30 (.A(net1),
    .X(net29));
endmodule
