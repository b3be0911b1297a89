// GALIA range, power-down and trim decode

// d_cosim runs this module in Icarus, which needs a timescale
`timescale 1ns / 1ps

module galia_ctrl (
    input  logic       PD,
    input  logic       RANGE,
    input  logic [3:0] TRIM,
    output logic       PD_B,
    output logic       FAST,
    output logic       FAST_B,
    output logic       SLOW,
    output logic       SLOW_B,
    output logic       DOUT_EN,
    output logic [3:0] TR
);
    // A range is selected only while powered up, so both feedback sets are
    // off in power-down and an unknown RANGE cannot reach them then.
    assign FAST   = ~PD & RANGE;
    assign SLOW   = ~PD & ~RANGE;
    assign FAST_B = ~FAST;
    assign SLOW_B = ~SLOW;
    assign PD_B   = ~PD;

    // output enabled while a range is selected
    assign DOUT_EN = FAST | SLOW;

    // Trim switches of the bias resistor, all open in power-down so that an
    // unknown TRIM cannot reach them then
    assign TR = TRIM & {4{~PD}};
endmodule
