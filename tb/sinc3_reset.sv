`timescale 1ns / 1ps

module sinc3_reset;

    localparam int OUTPUTS = 128;
    localparam int RATIO = 32;
    localparam realtime PERIOD = 3906.25ns;

    logic clk = 1'b0;
    logic rstn = 1'b1;
    logic din = 1'b0;
    logic [15:0] dout;
    logic valid;

    int seed = 20261223;
    int unknown_bits = 0;
    int outputs = 0;
    int cycles = 0;

    sinc3 dut (.clk, .rstn, .din, .dout, .valid);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #1;
        if (!$isunknown(dout) || !$isunknown(valid) || !$isunknown(dut.count)
                || !$isunknown(dut.integ1) || !$isunknown(dut.integ2) || !$isunknown(dut.integ3)
                || !$isunknown(dut.delay1) || !$isunknown(dut.delay2) || !$isunknown(dut.delay3))
            $fatal(1, "sinc3_reset: the registers start known, so the test proves nothing");

        // two clocks from the unknown state before reset is asserted
        repeat (2) @(negedge clk);
        rstn = 1'b0;
        repeat (3) @(negedge clk);
        rstn = 1'b1;

        // seeded stream, outputs sampled mid-cycle on every clock after release
        while (outputs < OUTPUTS) begin
            din = $random(seed) & 1;
            @(posedge clk);
            @(negedge clk);
            cycles++;
            for (int bit_index = 0; bit_index < $bits(dout); bit_index++)
                if ($isunknown(dout[bit_index]))
                    unknown_bits++;
            if ($isunknown(valid))
                unknown_bits++;
            else if (valid)
                outputs++;
            if (cycles > (OUTPUTS + 1) * RATIO)
                break;
        end

        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_bits);
        $display("outputs_checked = %0d", outputs);
        $finish;
    end

endmodule
