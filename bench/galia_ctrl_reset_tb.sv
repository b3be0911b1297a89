// galia_ctrl reset test

// Outputs that are x or z count as unknown, known ones at the wrong
// power-down level as errors. RANGE, TURBO and TRIM start undriven. TURBO
// goes through every state below at each state of RANGE, and TRIM through
// its states at each of those.
`timescale 1ns / 1ps

module galia_ctrl_reset_tb;
    logic pd = 1'b1;
    logic range_value = 1'bx;
    logic range_driven = 1'b0;
    logic turbo_value = 1'bx;
    logic turbo_driven = 1'b0;
    logic [3:0] trim_value = 4'bxxxx;
    logic trim_driven = 1'b0;
    wire range_pin = range_driven ? range_value : 1'bz;
    wire turbo_pin = turbo_driven ? turbo_value : 1'bz;
    wire [3:0] trim_pins = trim_driven ? trim_value : 4'bzzzz;
    wire pd_b, ft, ft_b, slow, slow_b, turb, turb_b, dout_en;
    wire [3:0] tr;

    galia_ctrl dut (.PD(pd), .RANGE(range_pin), .TURBO(turbo_pin), .TRIM(trim_pins),
                    .PD_B(pd_b), .FT(ft), .FT_B(ft_b), .SLOW(slow), .SLOW_B(slow_b),
                    .TURB(turb), .TURB_B(turb_b), .DOUT_EN(dout_en), .TR(tr));

    int unknown = 0;
    int wrong = 0;
    int steps = 0;

    // Compare every output with its power-down level; print a step only
    // when something is off
    task automatic check(input string range_step, input string turbo_step, input string trim_step);
        logic [11:0] seen;
        logic [11:0] expected;
        int missed;
        #1;
        steps++;
        missed = 0;
        seen     = {pd_b, ft, ft_b, slow, slow_b, turb, turb_b, dout_en, tr};
        expected = 12'b00101010_0000;
        for (int bit_index = 0; bit_index < 12; bit_index++) begin
            if ($isunknown(seen[bit_index])) begin
                unknown++;
                missed++;
            end else if (seen[bit_index] !== expected[bit_index]) begin
                wrong++;
                missed++;
            end
        end
        if (missed > 0)
            $display("# RANGE %s, TURBO %s, TRIM %s: PD_B FT FT_B SLOW SLOW_B TURB TURB_B DOUT_EN = %b, TR = %b",
                     range_step, turbo_step, trim_step, seen[11:4], seen[3:0]);
    endtask

    // Step TRIM through undriven, unknown, codes 0, 8 and 15, part unknown
    // and part undriven, and undriven again
    task automatic trim_steps(input string range_step, input string turbo_step);
        trim_driven = 1'b0;
        check(range_step, turbo_step, "undriven");
        trim_driven = 1'b1;
        trim_value = 4'bxxxx;
        check(range_step, turbo_step, "unknown");
        trim_value = 4'b0000;
        check(range_step, turbo_step, "0");
        trim_value = 4'b1000;
        check(range_step, turbo_step, "8");
        trim_value = 4'b1111;
        check(range_step, turbo_step, "15");
        trim_value = 4'b1x0z;
        check(range_step, turbo_step, "1x0z");
        trim_driven = 1'b0;
    endtask

    // Step TURBO through the same states as RANGE
    task automatic turbo_steps(input string range_step);
        turbo_driven = 1'b0;
        trim_steps(range_step, "undriven");
        turbo_driven = 1'b1;
        turbo_value = 1'bx;
        trim_steps(range_step, "unknown");
        turbo_value = 1'b0;
        trim_steps(range_step, "0");
        turbo_value = 1'b1;
        trim_steps(range_step, "1");
        turbo_value = 1'bx;
        trim_steps(range_step, "unknown again");
        turbo_driven = 1'b0;
        trim_steps(range_step, "released");
        $display("# RANGE %s: %0d steps so far, %0d outputs unknown, %0d wrong",
                 range_step, steps, unknown, wrong);
    endtask

    initial begin
        turbo_steps("undriven");
        range_driven = 1'b1;
        turbo_steps("unknown");
        range_value = 1'b0;
        turbo_steps("0");
        range_value = 1'b1;
        turbo_steps("1");
        range_value = 1'bx;
        turbo_steps("unknown again");
        range_driven = 1'b0;
        turbo_steps("released");
        $display("steps = %0d", steps);
        $display("unknown_outputs = %0d", unknown);
        $display("powerdown_errors = %0d", wrong);
        $finish;
    end
endmodule
