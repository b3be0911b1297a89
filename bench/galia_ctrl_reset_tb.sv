// galia_ctrl reset test

// Outputs that are x or z count as unknown, known ones at the wrong
// power-down level as errors; RANGE starts undriven.
`timescale 1ns / 1ps

module galia_ctrl_reset_tb;
    logic pd = 1'b1;
    logic range_value = 1'bx;
    logic range_driven = 1'b0;
    wire range_pin = range_driven ? range_value : 1'bz;
    wire pd_b, fast, fast_b, slow, slow_b, dout_en;

    galia_ctrl dut (.PD(pd), .RANGE(range_pin), .PD_B(pd_b), .FAST(fast), .FAST_B(fast_b),
                    .SLOW(slow), .SLOW_B(slow_b), .DOUT_EN(dout_en));

    int unknown = 0;
    int wrong = 0;

    task automatic check(input string step);
        logic [5:0] seen;
        logic [5:0] expected;
        #1;
        seen     = {pd_b, fast, fast_b, slow, slow_b, dout_en};
        expected = 6'b001010;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if ($isunknown(seen[bit_index])) unknown++;
            else if (seen[bit_index] !== expected[bit_index]) wrong++;
        end
        $display("# RANGE %s: PD_B FAST FAST_B SLOW SLOW_B DOUT_EN = %b", step, seen);
    endtask

    initial begin
        check("undriven");
        range_driven = 1'b1;
        check("unknown");
        range_value = 1'b0;
        check("0");
        range_value = 1'b1;
        check("1");
        range_value = 1'bx;
        check("unknown again");
        range_driven = 1'b0;
        check("released");
        $display("unknown_outputs = %0d", unknown);
        $display("powerdown_errors = %0d", wrong);
        $finish;
    end
endmodule
