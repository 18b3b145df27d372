// cabhold_ctrl_cosim pin-order testbench

`timescale 1ns / 1ps

module ctrl_cosim_tb;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic sdi = 1'b0;
    logic sen = 1'b0;
    wire [4:0] pins_out;
    wire samp_en = pins_out[4];
    wire selp = pins_out[3];
    wire seln = pins_out[2];
    wire buf_en = pins_out[1];
    wire hold_o = pins_out[0];

    int passes = 0;
    int failures = 0;
    int hold_cycles = 0;
    int wait_cycles = 0;
    logic hold_flagged = 1'b1;

    cabhold_ctrl_cosim dut (.pins_in({clk, rst_n, test_en, sdi, sen}), .pins_out(pins_out));

    // Run a 20 MHz clock
    always #25 clk = ~clk;

    task automatic check(string name, logic condition);
        if (condition) begin
            passes++;
            $display("pass: %s", name);
        end else begin
            failures++;
            $display("FAIL: %s at %0t ns (pins_out %b)", name, $time, pins_out);
        end
    endtask

    task automatic next_fall();
        @(negedge clk);
        #10;
    endtask

    initial begin
        // Release reset in normal mode
        #60 rst_n = 1'b1;
        next_fall();
        check("idle after reset", pins_out === 5'b10000);

        // Enter test mode
        test_en = 1'b1;
        next_fall();
        check("buffer enabled in test mode", pins_out === 5'b10010);

        // Send side N, N = 3
        for (int index = 8; index >= 0; index--) begin
            sen = 1'b1;
            sdi = (index == 8) || (index == 1) || (index == 0);
            next_fall();
        end
        sen = 1'b0;
        sdi = 1'b0;
        next_fall();
        check("side N selected", seln === 1'b1 && selp === 1'b0);

        // Count the acquisition and the hold
        while (samp_en && wait_cycles < 20) begin
            next_fall();
            wait_cycles++;
        end
        while (!samp_en && hold_cycles < 20) begin
            if (hold_o !== 1'b1) hold_flagged = 1'b0;
            next_fall();
            hold_cycles++;
        end
        check("hold of 3 cycles", hold_cycles == 3);
        check("hold_o high through the hold", hold_flagged);
        check("acquisition before the hold", wait_cycles == 8);
        check("idle after the hold", samp_en === 1'b1 && hold_o === 1'b0);

        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end

endmodule
