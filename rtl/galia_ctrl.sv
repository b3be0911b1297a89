// GALIA range, power-down and trim decode

// d_cosim runs this module in Icarus, which needs a timescale
`timescale 1ns / 1ps

module galia_ctrl (
    input  logic       PD,
    input  logic       RANGE,
    input  logic       TURBO,
    input  logic [3:0] TRIM,
    output logic       PD_B,
    output logic       FT,
    output logic       FT_B,
    output logic       SLOW,
    output logic       SLOW_B,
    output logic       TURB,
    output logic       TURB_B,
    output logic       DOUT_EN,
    output logic [3:0] TR
);
    // A range is selected only while powered up, so every feedback set is
    // off in power-down and an unknown RANGE or TURBO cannot reach them then.
    // TURBO overrides RANGE.
    logic fast;
    assign fast   = ~PD & RANGE & ~TURBO;
    assign TURB   = ~PD & TURBO;
    assign SLOW   = ~PD & ~RANGE & ~TURBO;

    // The FAST feedback set, the post-amplifier loads and the bias fingers
    // that FAST and TURBO share follow FT; TURBO adds its own set on top.
    assign FT     = fast | TURB;
    assign FT_B   = ~FT;
    assign SLOW_B = ~SLOW;
    assign TURB_B = ~TURB;
    assign PD_B   = ~PD;

    // output enabled in every range
    assign DOUT_EN = ~PD;

    // Trim switches of the bias resistor, all open in power-down so that an
    // unknown TRIM cannot reach them then
    assign TR = TRIM & {4{~PD}};
endmodule
