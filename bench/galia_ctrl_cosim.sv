// Control logic for d_cosim
`timescale 1ns / 1ps

// One input and one output vector, the first element the most significant
module galia_ctrl_cosim (
    input  logic [6:0]  controls,
    output logic [11:0] decoded
);
    galia_ctrl decode (
        .PD(controls[6]),
        .RANGE(controls[5]),
        .TURBO(controls[4]),
        .TRIM(controls[3:0]),
        .FT(decoded[11]),
        .FT_B(decoded[10]),
        .SLOW(decoded[9]),
        .SLOW_B(decoded[8]),
        .TURB(decoded[7]),
        .TURB_B(decoded[6]),
        .PD_B(decoded[5]),
        .DOUT_EN(decoded[4]),
        .TR(decoded[3:0])
    );
endmodule
