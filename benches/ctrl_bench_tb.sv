// cabhold controller bench around the model

`timescale 1ns / 1ps

module ctrl_bench_tb;

    localparam real Pi = 3.14159265358979;
    localparam real InputPeriod = 1700.0;
    localparam real Tolerance = 1.0e-6;
    localparam int AcquireCycles = 8;
    localparam int QuietCycles = 30;
    localparam int CycleLimit = 20000;

    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic test_en = 1'b0;
    logic sdi = 1'b0;
    logic sen = 1'b0;
    wire  samp_en, selp, seln, buf_en, hold_o;

    real vinp = 0.6;
    real vinn = 0.6;
    real holdp, holdn, vtest;
    real edge_vinp = 0.6;
    real edge_vinn = 0.6;
    realtime edge_time = 0.0;

    int checks = 0;
    int failures = 0;
    int cycles = 0;
    int input_step = 0;

    cabhold_ctrl dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .sdi(sdi), .sen(sen),
        .samp_en(samp_en), .selp(selp), .seln(seln), .buf_en(buf_en), .hold_o(hold_o)
    );

    cabhold_model model (
        .clk(clk), .samp_en(samp_en), .selp(selp), .seln(seln), .buf_en(buf_en),
        .trim(5'd0), .vinp(vinp), .vinn(vinn),
        .holdp(holdp), .holdn(holdn), .vtest(vtest)
    );

    // Run a 20 MHz clock
    always #25 clk = ~clk;

    // Drive a differential sine, 0.8 V peak, in 1 ns steps
    // The steps fall half-way between clock edges, so the value at a sampling edge is never in a race.
    // The phase comes from a step count because Verilator 5.046 truncates $realtime inside this expression.
    initial begin
        #0.5;
        forever begin
            vinp = 0.6 + 0.4 * $sin(2.0 * Pi * (real'(input_step) + 0.5) / InputPeriod);
            vinn = 1.2 - vinp;
            input_step++;
            #1;
        end
    end

    // Record the input at every falling edge
    always @(negedge clk) begin
        edge_vinp = vinp;
        edge_vinn = vinn;
        edge_time = $realtime;
        cycles++;
    end

    // Stop a run that never ends
    always @(negedge clk) begin
        if (cycles > CycleLimit) begin
            failures++;
            $display("FAIL: no end after %0d cycles", CycleLimit);
            $display("ctrl_bench_tb: %0d checks, %0d failures", checks, failures);
            $finish;
        end
    end

    // Watch samp_en against the clock phase
    always @(samp_en) begin
        if (rst_n && clk && $time > 0) begin
            failures++;
            $display("FAIL: samp_en changed while clk was high at %0t", $time);
        end
    end

    function automatic bit near(real value, real expected);
        return value - expected < Tolerance && expected - value < Tolerance;
    endfunction

    task automatic check(string name, bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL: %s at %0t (samp_en %b hold_o %b selp %b seln %b buf_en %b)",
                     name, $time, samp_en, hold_o, selp, seln, buf_en);
        end
    endtask

    // Step just past the next falling edge
    task automatic next_fall();
        @(negedge clk);
        #10;
    endtask

    // Shift a command in, MSB first, changing sdi after each falling edge
    task automatic send(int bits, logic [17:0] word);
        for (int index = bits - 1; index >= 0; index--) begin
            sen = 1'b1;
            sdi = word[index];
            next_fall();
        end
        sen = 1'b0;
        sdi = 1'b0;
    endtask

    function automatic logic [17:0] command(bit side, int count);
        return {9'd0, side, 8'(count)};
    endfunction

    // Compare the outputs as a whole, so an unknown bit never passes
    function automatic logic [4:0] outputs();
        return {samp_en, hold_o, selp, seln, buf_en};
    endfunction

    function automatic logic [4:0] reading(bit side, bit hold);
        return {!hold, hold, !side, side, 1'b1};
    endfunction

    task automatic expect_idle(string name);
        check(name, outputs() === 5'b10000 && vtest == 0.0);
    endtask

    task automatic expect_side(string name, bit side);
        check(name, outputs() === reading(side, 1'b0));
    endtask

    // Check that the model tracks in the high phase and holds at the falling edge
    task automatic expect_sampling(string name, int count);
        bit tracked = 1'b1;
        bit held = 1'b1;

        repeat (count) begin
            @(posedge clk);
            #20;
            if (!near(holdp, vinp) || !near(holdn, vinn)) tracked = 1'b0;
            next_fall();
            if (!near(holdp, edge_vinp) || !near(holdn, edge_vinn)) held = 1'b0;
        end
        check({name, ": model tracks"}, tracked);
        check({name, ": model holds the input at each falling edge"}, held);
    endtask

    // Follow one read from the end of its command to the end of its hold
    // Both counts stop at a limit, so a controller that never leaves a phase still ends the run.
    task automatic follow_read(string name, bit side, int count);
        int acquire = 0;
        int hold = 0;
        bit read_ok = 1'b1;
        bit distinct = 1'b1;
        real sampled_p, sampled_n, selected, other;
        realtime sampled_time;

        while (outputs() === reading(side, 1'b0) && acquire <= AcquireCycles + 4) begin
            next_fall();
            acquire++;
        end
        sampled_p = edge_vinp;
        sampled_n = edge_vinn;
        sampled_time = edge_time;
        selected = side ? sampled_n : sampled_p;
        other = side ? sampled_p : sampled_n;

        while (outputs() === reading(side, 1'b1) && hold <= count + 4) begin
            if (!near(side ? holdn : holdp, selected) || !near(side ? holdp : holdn, other)
                || !near(vtest, selected))
                read_ok = 1'b0;
            if (near(vtest, other)) distinct = 1'b0;
            next_fall();
            hold++;
        end

        $display("ctrl_bench_tb: %s acquire %0d hold %0d, sampled at %.1f ns, vtest %.4f V (P %.4f V, N %.4f V)",
                 name, acquire, hold, sampled_time, selected, sampled_p, sampled_n);
        check({name, ": eight acquisition cycles"}, acquire == AcquireCycles);
        check({name, ": hold count"}, hold == count);
        check({name, ": vtest is the selected side's input at the sampling edge"}, read_ok);
        check({name, ": vtest differs from the other side"}, distinct);
        expect_side({name, ": sampling resumes on the same side"}, side);
    endtask

    // Send one read and follow it
    task automatic expect_read(bit side, int count);
        string name = $sformatf("%s read of %0d", side ? "N" : "P", count);

        send(9, command(side, count));
        check({name, ": no hold before the command ends"}, outputs() ==? 5'b10??1);
        next_fall();
        expect_side({name, ": side selected"}, side);
        follow_read(name, side, count);
    endtask

    // Check that a command leaves the outputs alone
    task automatic expect_quiet(string name, bit side);
        int disturbed = 0;

        repeat (QuietCycles) begin
            next_fall();
            if (outputs() !== reading(side, 1'b0)) disturbed++;
        end
        check({name, ": ignored"}, disturbed == 0);
    endtask

    task automatic expect_ignored(string name, bit side, int bits, logic [17:0] word);
        send(bits, word);
        expect_quiet(name, side);
    endtask

    // Drop test_en, check idle and sampling, then return to test mode and read once
    task automatic expect_leave(string when, bit side, int count);
        #5 test_en = 1'b0;
        @(negedge clk);
        #2;
        expect_idle({"test mode left in ", when, ": idle at the next falling edge"});
        expect_sampling("after leaving test mode", 4);
        test_en = 1'b1;
        next_fall();
        expect_read(side, count);
    endtask

    // Send one read, and a second command for the other side some edges after it starts
    task automatic expect_interrupted_read(string when, bit side, int count, int edges, string name);
        send(9, command(side, count));
        next_fall();
        fork
            follow_read($sformatf("%s read of %0d with %s", side ? "N" : "P", count, when), side, count);
            begin
                repeat (edges) @(negedge clk);
                #10 send(9, command(!side, 3));
            end
        join
        expect_quiet(name, side);
    endtask

    initial begin
        // Assert reset after time zero
        // An always_ff block sees no negedge on a reset that starts low, so the flops would stay unknown in the RTL.
        $display("ctrl_bench_tb: reset");
        #1 rst_n = 1'b0;
        repeat (3) next_fall();
        expect_idle("in reset");
        rst_n = 1'b1;
        repeat (2) next_fall();
        expect_idle("after reset");

        $display("ctrl_bench_tb: normal mode");
        expect_sampling("normal mode", 20);
        expect_idle("normal mode");

        $display("ctrl_bench_tb: reads");
        test_en = 1'b1;
        next_fall();
        check("buffer enabled in test mode", outputs() === 5'b10001);
        expect_sampling("test mode", 4);
        expect_read(1'b0, 1);
        expect_read(1'b1, 1);
        expect_read(1'b1, 2);
        expect_read(1'b0, 2);
        expect_read(1'b0, 8);
        expect_read(1'b1, 8);
        expect_read(1'b1, 37);
        expect_read(1'b0, 128);
        expect_read(1'b1, 128);
        expect_read(1'b0, 255);
        expect_read(1'b1, 255);
        expect_sampling("after the reads", 4);

        $display("ctrl_bench_tb: commands to ignore");
        expect_ignored("N = 0 to the other side", 1'b1, 9, command(1'b0, 0));
        expect_ignored("N = 0 to the same side", 1'b1, 9, command(1'b1, 0));
        expect_ignored("8 bits", 1'b1, 8, 18'h004);
        expect_ignored("10 bits, a valid command first", 1'b1, 10, {8'd0, 1'b0, 8'd4, 1'b0});
        expect_ignored("10 bits, a valid command last", 1'b1, 10, {8'd0, 1'b1, 1'b0, 8'd4});
        expect_ignored("1 bit", 1'b1, 1, 18'h001);
        expect_ignored("17 bits", 1'b1, 17, {1'b0, 8'd5, 1'b0, 8'd5});
        expect_ignored("18 bits, two valid commands", 1'b1, 18, {1'b0, 8'd5, 1'b0, 8'd5});
        expect_read(1'b0, 3);

        $display("ctrl_bench_tb: commands during a hold");
        expect_interrupted_read("a command in its hold", 1'b1, 40, AcquireCycles + 10, "command during a hold");
        expect_interrupted_read("a command across its end", 1'b0, 12, AcquireCycles + 8,
                                "command across the end of a hold");
        expect_interrupted_read("a command in its acquisition", 1'b1, 6, 2, "command during an acquisition");

        $display("ctrl_bench_tb: leave test mode during a hold");
        send(9, command(1'b0, 50));
        repeat (AcquireCycles + 12) next_fall();
        check("hold in progress (clk high)", outputs() === reading(1'b0, 1'b1));
        @(posedge clk);
        #5 test_en = 1'b0;
        @(negedge clk);
        #2;
        expect_idle("test mode left in clk high: idle at the next falling edge");
        expect_sampling("after leaving test mode", 4);
        expect_idle("still idle");
        test_en = 1'b1;
        next_fall();
        expect_read(1'b1, 5);

        send(9, command(1'b1, 50));
        repeat (AcquireCycles + 12) next_fall();
        check("hold in progress (clk low)", outputs() === reading(1'b1, 1'b1));
        expect_leave("clk low", 1'b0, 2);

        send(9, command(1'b0, 20));
        repeat (3) next_fall();
        expect_leave("an acquisition", 1'b1, 4);

        $display("ctrl_bench_tb: reset during a hold");
        send(9, command(1'b0, 30));
        repeat (AcquireCycles + 5) next_fall();
        check("hold in progress before reset", outputs() === reading(1'b0, 1'b1));
        rst_n = 1'b0;
        #1;
        expect_idle("cleared by reset");
        repeat (2) next_fall();
        rst_n = 1'b1;
        next_fall();
        check("buffer enabled again after reset", outputs() === 5'b10001);
        expect_read(1'b0, 2);
        test_en = 1'b0;
        next_fall();
        expect_idle("normal mode at the end");

        $display("ctrl_bench_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
