// cabhold_ctrl smoke testbench

`timescale 1ns / 1ps

module ctrl_smoke_tb;

    logic clk = 1'b1;
    logic rst_n;
    logic test_en = 1'b0;
    logic sdi = 1'b0;
    logic sen = 1'b0;
    wire  samp_en, selp, seln, buf_en, hold_o;

    int passes = 0;
    int failures = 0;

    cabhold_ctrl dut (.*);

    // Run a 20 MHz clock
    always #25 clk = ~clk;

    task automatic check(string name, logic condition);
        if (condition) begin
            passes++;
            $display("pass: %s", name);
        end else begin
            failures++;
            $display("FAIL: %s at %0t ns", name, $time);
        end
    endtask

    // Wait for the next falling clk edge, then step a little past it
    task automatic next_fall();
        @(negedge clk);
        #10;
    endtask

    // Shift a command in, one bit per falling edge, changing sdi after each edge
    task automatic send(int bits, logic [9:0] word);
        for (int index = bits - 1; index >= 0; index--) begin
            sen = 1'b1;
            sdi = word[index];
            next_fall();
        end
        sen = 1'b0;
        sdi = 1'b0;
    endtask

    // Count cycles until samp_en falls, then the cycles it stays low
    task automatic measure(output int wait_cycles, output int hold_cycles, output logic hold_ok);
        wait_cycles = 0;
        hold_cycles = 0;
        hold_ok = 1'b1;
        while (samp_en && wait_cycles < 40) begin
            next_fall();
            wait_cycles++;
        end
        while (!samp_en && hold_cycles < 300) begin
            if (!hold_o) hold_ok = 1'b0;
            next_fall();
            hold_cycles++;
        end
    endtask

    task automatic expect_ignored(string name, int bits, logic [9:0] word);
        int low_cycles = 0;
        send(bits, word);
        repeat (300) begin
            next_fall();
            if (!samp_en) low_cycles++;
        end
        check(name, low_cycles == 0);
    endtask

    task automatic expect_idle(string name);
        check(name, samp_en === 1'b1 && selp === 1'b0 && seln === 1'b0
                    && buf_en === 1'b0 && hold_o === 1'b0);
    endtask

    int wait_cycles;
    int hold_cycles;
    logic hold_ok;

    initial begin
        $display("ctrl_smoke_tb: reset");
        #1 rst_n = 1'b0;
        #4;
        expect_idle("outputs at reset");
        repeat (2) next_fall();
        expect_idle("outputs held in reset");
        #10 rst_n = 1'b1;
        repeat (2) next_fall();
        expect_idle("normal mode after reset");
        check("clock gated in normal mode", dut.gated_clock === 1'b0);

        $display("ctrl_smoke_tb: read P with N = 4");
        #10 test_en = 1'b1;
        next_fall();
        check("buffer enabled in test mode", buf_en === 1'b1 && samp_en === 1'b1);
        send(9, {1'b0, 1'b0, 8'd4});
        check("no select before the command ends", selp === 1'b0);
        next_fall();
        check("selp asserted", selp === 1'b1 && seln === 1'b0);
        measure(wait_cycles, hold_cycles, hold_ok);
        $display("wait_cycles = %0d hold_cycles = %0d", wait_cycles, hold_cycles);
        check("eight acquisition cycles", wait_cycles == 8);
        check("hold of four cycles", hold_cycles == 4);
        check("hold_o high during the hold", hold_ok);
        check("side kept after the read", selp === 1'b1);

        $display("ctrl_smoke_tb: read N with N = 1 and N = 255");
        send(9, {1'b0, 1'b1, 8'd1});
        next_fall();
        check("seln asserted", seln === 1'b1 && selp === 1'b0);
        measure(wait_cycles, hold_cycles, hold_ok);
        check("hold of one cycle", wait_cycles == 8 && hold_cycles == 1 && hold_ok);
        send(9, {1'b0, 1'b1, 8'd255});
        next_fall();
        measure(wait_cycles, hold_cycles, hold_ok);
        check("hold of 255 cycles", wait_cycles == 8 && hold_cycles == 255 && hold_ok);

        $display("ctrl_smoke_tb: ignored commands");
        expect_ignored("N = 0 ignored", 9, {1'b0, 1'b0, 8'd0});
        expect_ignored("8 bits ignored", 8, {2'b0, 8'd4});
        expect_ignored("10 bits ignored", 10, {1'b0, 1'b0, 8'd4});
        send(9, {1'b0, 1'b0, 8'd20});
        next_fall();
        measure(wait_cycles, hold_cycles, hold_ok);
        check("hold of 20 cycles", hold_cycles == 20);
        send(9, {1'b0, 1'b1, 8'd20});
        repeat (10) next_fall();
        check("hold in progress", samp_en === 1'b0 && seln === 1'b1);
        send(9, {1'b0, 1'b0, 8'd3});
        next_fall();
        check("side unchanged by a command during a hold", seln === 1'b1 && selp === 1'b0);
        while (!samp_en) next_fall();
        expect_ignored("command during a hold ignored", 0, '0);

        $display("ctrl_smoke_tb: leave test mode during a hold");
        send(9, {1'b0, 1'b0, 8'd50});
        repeat (12) next_fall();
        check("hold in progress", samp_en === 1'b0 && hold_o === 1'b1);
        @(posedge clk);
        #5 test_en = 1'b0;
        @(negedge clk);
        #2;
        expect_idle("cleared at the next falling edge");
        repeat (2) next_fall();
        check("clock gated again", dut.gated_clock === 1'b0 && dut.clock_enable === 1'b0);

        $display("ctrl_smoke_tb: reset during a hold");
        test_en = 1'b1;
        send(9, {1'b0, 1'b1, 8'd50});
        repeat (12) next_fall();
        rst_n = 1'b0;
        #1;
        expect_idle("cleared by reset");
        #20 rst_n = 1'b1;
        test_en = 1'b0;

        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "ctrl_smoke_tb failed");
        $finish;
    end

endmodule
