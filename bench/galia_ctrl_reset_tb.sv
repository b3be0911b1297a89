// galia_ctrl reset test

// Outputs that are x or z count as unknown, known ones at the wrong
// power-down level as errors. RANGE and TRIM start undriven, and TRIM goes
// through every state below at each state of RANGE.
`timescale 1ns / 1ps

module galia_ctrl_reset_tb;
    logic pd = 1'b1;
    logic range_value = 1'bx;
    logic range_driven = 1'b0;
    logic [3:0] trim_value = 4'bxxxx;
    logic trim_driven = 1'b0;
    wire range_pin = range_driven ? range_value : 1'bz;
    wire [3:0] trim_pins = trim_driven ? trim_value : 4'bzzzz;
    wire pd_b, fast, fast_b, slow, slow_b, dout_en;
    wire [3:0] tr;

    galia_ctrl dut (.PD(pd), .RANGE(range_pin), .TRIM(trim_pins), .PD_B(pd_b), .FAST(fast),
                    .FAST_B(fast_b), .SLOW(slow), .SLOW_B(slow_b), .DOUT_EN(dout_en), .TR(tr));

    int unknown = 0;
    int wrong = 0;

    task automatic check(input string range_step, input string trim_step);
        logic [9:0] seen;
        logic [9:0] expected;
        #1;
        seen     = {pd_b, fast, fast_b, slow, slow_b, dout_en, tr};
        expected = 10'b001010_0000;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if ($isunknown(seen[bit_index])) unknown++;
            else if (seen[bit_index] !== expected[bit_index]) wrong++;
        end
        $display("# RANGE %s, TRIM %s: PD_B FAST FAST_B SLOW SLOW_B DOUT_EN = %b, TR = %b",
                 range_step, trim_step, seen[9:4], seen[3:0]);
    endtask

    // Step TRIM through undriven, unknown, codes 0, 8 and 15, part unknown
    // and part undriven, and undriven again
    task automatic trim_steps(input string range_step);
        trim_driven = 1'b0;
        check(range_step, "undriven");
        trim_driven = 1'b1;
        trim_value = 4'bxxxx;
        check(range_step, "unknown");
        trim_value = 4'b0000;
        check(range_step, "0");
        trim_value = 4'b1000;
        check(range_step, "8");
        trim_value = 4'b1111;
        check(range_step, "15");
        trim_value = 4'b1x0z;
        check(range_step, "1x0z");
        trim_driven = 1'b0;
    endtask

    initial begin
        trim_steps("undriven");
        range_driven = 1'b1;
        trim_steps("unknown");
        range_value = 1'b0;
        trim_steps("0");
        range_value = 1'b1;
        trim_steps("1");
        range_value = 1'bx;
        trim_steps("unknown again");
        range_driven = 1'b0;
        trim_steps("released");
        $display("unknown_outputs = %0d", unknown);
        $display("powerdown_errors = %0d", wrong);
        $finish;
    end
endmodule
