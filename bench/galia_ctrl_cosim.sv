// Control logic for d_cosim
`timescale 1ns / 1ps

// One input and one output vector, the first element the most significant
module galia_ctrl_cosim (
    input  logic [1:0] controls,
    output logic [5:0] decoded
);
    galia_ctrl decode (
        .PD(controls[1]),
        .RANGE(controls[0]),
        .FAST(decoded[5]),
        .FAST_B(decoded[4]),
        .SLOW(decoded[3]),
        .SLOW_B(decoded[2]),
        .PD_B(decoded[1]),
        .DOUT_EN(decoded[0])
    );
endmodule
