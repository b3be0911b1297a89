// Control logic for d_cosim
`timescale 1ns / 1ps

// One input and one output vector, the first element the most significant
module galia_ctrl_cosim (
    input  logic [5:0] controls,
    output logic [9:0] decoded
);
    galia_ctrl decode (
        .PD(controls[5]),
        .RANGE(controls[4]),
        .TRIM(controls[3:0]),
        .FAST(decoded[9]),
        .FAST_B(decoded[8]),
        .SLOW(decoded[7]),
        .SLOW_B(decoded[6]),
        .PD_B(decoded[5]),
        .DOUT_EN(decoded[4]),
        .TR(decoded[3:0])
    );
endmodule
