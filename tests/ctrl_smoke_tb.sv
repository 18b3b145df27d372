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

    // Watch samp_en against the clock phase
    // The monitor ignores X to avoid a false failure before the first reset.
    always @(samp_en) begin
        if (rst_n === 1'b1 && clk !== 1'b0) begin
            failures++;
            $display("FAIL: samp_en changed while clk was high at %0t ns", $time);
        end
    end

    // Step just past the next falling edge
    task automatic next_fall();
        @(negedge clk);
        #10;
    endtask

    // Shift a command in, changing sdi after each falling edge
    task automatic send(int bits, logic [9:0] word);
        for (int index = bits - 1; index >= 0; index--) begin
            sen = 1'b1;
            sdi = word[index];
            next_fall();
        end
        sen = 1'b0;
        sdi = 1'b0;
    endtask

    // Count the acquisition and hold cycles of one read
    task automatic measure(output int wait_cycles, output int hold_cycles,
                           output logic hold_ok, output logic side_ok);
        logic selp_start = selp;
        logic seln_start = seln;

        wait_cycles = 0;
        hold_cycles = 0;
        hold_ok = 1'b1;
        side_ok = 1'b1;
        while (samp_en && wait_cycles < 40) begin
            if (hold_o !== 1'b0) hold_ok = 1'b0;
            next_fall();
            wait_cycles++;
        end
        while (!samp_en && hold_cycles < 300) begin
            if (hold_o !== 1'b1 || buf_en !== 1'b1) hold_ok = 1'b0;
            if (selp !== selp_start || seln !== seln_start) side_ok = 1'b0;
            next_fall();
            hold_cycles++;
        end
        if (hold_o !== 1'b0) hold_ok = 1'b0;
    endtask

    // Send a command and check that samp_en never falls
    task automatic expect_ignored(string name, int bits, logic [9:0] word);
        int low_cycles = 0;

        send(bits, word);
        repeat (300) begin
            next_fall();
            if (!samp_en || hold_o) low_cycles++;
        end
        check(name, low_cycles == 0);
    endtask

    task automatic expect_idle(string name);
        check(name, samp_en === 1'b1 && selp === 1'b0 && seln === 1'b0
                    && buf_en === 1'b0 && hold_o === 1'b0);
    endtask

    // Send one read and check its timing
    task automatic expect_read(string side, logic side_bit, int count);
        int wait_cycles;
        int hold_cycles;
        logic hold_ok;
        logic side_ok;

        send(9, {1'b0, side_bit, 8'(count)});
        check({side, " not selected before the command ends"},
              side_bit ? seln === 1'b0 : selp === 1'b0);
        next_fall();
        check({side, " selected"}, side_bit ? (seln === 1'b1 && selp === 1'b0)
                                            : (selp === 1'b1 && seln === 1'b0));
        measure(wait_cycles, hold_cycles, hold_ok, side_ok);
        $display("%s: count = %0d wait_cycles = %0d hold_cycles = %0d",
                 side, count, wait_cycles, hold_cycles);
        check({side, " acquires for eight cycles"}, wait_cycles == 8);
        check({side, " holds for the commanded count"}, hold_cycles == count);
        check({side, " hold_o follows the hold"}, hold_ok);
        check({side, " side steady during the hold"}, side_ok);
        check({side, " side kept after the read"}, buf_en === 1'b1
              && (side_bit ? seln === 1'b1 : selp === 1'b1));
    endtask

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

        $display("ctrl_smoke_tb: reads with N = 3");
        #10 test_en = 1'b1;
        next_fall();
        check("buffer enabled in test mode", buf_en === 1'b1 && samp_en === 1'b1
              && selp === 1'b0 && seln === 1'b0 && hold_o === 1'b0);
        expect_read("P", 1'b0, 3);
        expect_read("N", 1'b1, 3);

        $display("ctrl_smoke_tb: reads with N = 1 and N = 255");
        expect_read("P", 1'b0, 1);
        expect_read("N", 1'b1, 255);

        $display("ctrl_smoke_tb: ignored commands");
        expect_ignored("N = 0 ignored", 9, {1'b0, 1'b0, 8'd0});
        expect_ignored("8 bits ignored", 8, {2'b0, 8'd4});
        expect_ignored("10 bits ignored", 10, {1'b0, 1'b0, 8'd4});
        check("side unchanged by ignored commands", seln === 1'b1 && selp === 1'b0);

        $display("ctrl_smoke_tb: command during a hold");
        send(9, {1'b0, 1'b1, 8'd20});
        repeat (10) next_fall();
        check("hold in progress", samp_en === 1'b0 && seln === 1'b1);
        send(9, {1'b0, 1'b0, 8'd3});
        next_fall();
        check("side unchanged by a command during a hold", seln === 1'b1 && selp === 1'b0);
        while (!samp_en) next_fall();
        expect_ignored("command during a hold ignored", 0, '0);

        // Start a command in the hold and end it after the hold
        send(9, {1'b0, 1'b1, 8'd12});
        repeat (17) next_fall();
        check("hold near its end", samp_en === 1'b0);
        expect_ignored("command across the end of a hold ignored", 9, {1'b0, 1'b0, 8'd3});
        check("side unchanged after the late command", seln === 1'b1 && selp === 1'b0);

        $display("ctrl_smoke_tb: leave test mode during a hold");
        send(9, {1'b0, 1'b0, 8'd50});
        repeat (12) next_fall();
        check("hold in progress", samp_en === 1'b0 && hold_o === 1'b1);
        @(posedge clk);
        #5 test_en = 1'b0;
        #5 check("hold kept until the falling edge", samp_en === 1'b0 && hold_o === 1'b1);
        @(negedge clk);
        #2;
        expect_idle("cleared at the next falling edge");
        repeat (2) next_fall();
        check("clock gated again", dut.gated_clock === 1'b0 && dut.clock_enable === 1'b0);

        $display("ctrl_smoke_tb: reset during a hold");
        test_en = 1'b1;
        send(9, {1'b0, 1'b1, 8'd50});
        repeat (12) next_fall();
        check("hold in progress", samp_en === 1'b0 && hold_o === 1'b1);
        rst_n = 1'b0;
        #1;
        expect_idle("cleared by reset");
        #20 rst_n = 1'b1;
        repeat (2) next_fall();
        check("buffer enabled again after reset", buf_en === 1'b1 && samp_en === 1'b1);
        test_en = 1'b0;
        repeat (2) next_fall();
        expect_idle("normal mode at the end");

        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "ctrl_smoke_tb failed");
        $finish;
    end

endmodule
