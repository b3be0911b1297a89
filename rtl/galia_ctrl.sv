// GALIA range and power-down decode
//
// FAST = RANGE and not PD, SLOW = not RANGE and not PD, PD_B = DOUT_EN = not PD;
// FAST_B and SLOW_B are their complements. Purely combinational: nothing to
// reset, so every output is known as soon as PD is, whatever RANGE is.
// The timescale is for ngspice's d_cosim, which runs this module in Icarus.
`timescale 1ns / 1ps

module galia_ctrl (
    input  logic PD,
    input  logic RANGE,
    output logic PD_B,
    output logic FAST,
    output logic FAST_B,
    output logic SLOW,
    output logic SLOW_B,
    output logic DOUT_EN
);
    // A range is selected only while powered up, so both feedback sets are
    // off in power-down. PD alone decides these, so an unknown RANGE cannot
    // leak into them while PD is asserted.
    assign FAST    = ~PD & RANGE;
    assign SLOW    = ~PD & ~RANGE;
    assign FAST_B  = ~FAST;
    assign SLOW_B  = ~SLOW;
    assign PD_B    = ~PD;
    assign DOUT_EN = ~PD;
endmodule
