// cabhold controller reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam int CyclesBefore = 4;
    localparam int CyclesInReset = 3;
    localparam int CyclesAfter = 40;

    logic clk = 1'b0;
    logic running = 1'b0;
    logic rst_n = 1'b1;
    logic test_en = 1'b0;
    logic sdi = 1'b0;
    logic sen = 1'b0;
    wire  samp_en, selp, seln, buf_en, hold_o;

    logic [255:0] state_bits = '0;
    string start = "unknown";
    logic mode = 1'b0;
    logic watching = 1'b0;
    logic expect_known = 1'b0;
    logic expect_buffer = 1'b0;
    int samples = 0;
    int unknown = 0;
    int wrong = 0;

    cabhold_ctrl dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .sdi(sdi), .sen(sen),
        .samp_en(samp_en), .selp(selp), .seln(seln), .buf_en(buf_en), .hold_o(hold_o)
    );

`include "ctrl_reset_state.svh"

    // Run a 20 MHz clock once started
    always #25 if (running) clk = ~clk;

    // Sample the outputs between edges
    // Every 5 ns at 2.5 ns off the grid, so a sample never meets a clock or input edge.
    initial begin
        #2.5;
        forever begin
            #5;
            if (watching) begin
                samples++;
                if ($isunknown(samp_en)) unknown++;
                if ($isunknown(selp)) unknown++;
                if ($isunknown(seln)) unknown++;
                if ($isunknown(buf_en)) unknown++;
                if ($isunknown(hold_o)) unknown++;
                if ($isunknown({samp_en, selp, seln, buf_en, hold_o}))
                    $display("FAIL: unknown output at %0t (samp_en %b selp %b seln %b buf_en %b hold_o %b)",
                             $time, samp_en, selp, seln, buf_en, hold_o);
                else if (expect_known && {samp_en, selp, seln, buf_en, hold_o}
                         !== {1'b1, 1'b0, 1'b0, expect_buffer, 1'b0}) begin
                    wrong++;
                    $display("FAIL: outputs not at reset values at %0t (samp_en %b selp %b seln %b buf_en %b hold_o %b)",
                             $time, samp_en, selp, seln, buf_en, hold_o);
                end
            end
        end
    end

    task automatic next_fall();
        @(negedge clk);
        #10;
    endtask

    task automatic send(logic [8:0] word);
        for (int index = 8; index >= 0; index--) begin
            sen = 1'b1;
            sdi = word[index];
            next_fall();
        end
        sen = 1'b0;
        sdi = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("test_en=%b", mode)) begin
            $display("FAIL: no +test_en");
            $finish;
        end
        test_en = mode;

        // Load a state, or leave every flop unknown
        if ($value$plusargs("state=%h", state_bits)) begin
            start = $sformatf("%0h", state_bits);
            #1 load_state();
            #1 if (flop_state() !== state_bits) begin
                $display("FAIL: state not loaded, flops at %0h", flop_state());
                $finish;
            end
        end
        $display("ctrl_reset_tb: %0d state bits from %s, test_en %b", StateBits, start, test_en);

        // Run the clock from that state
        #10 running = 1'b1;
        repeat (CyclesBefore) @(negedge clk);

        // Assert reset with the clock running
        #12 rst_n = 1'b0;
        #1 watching = 1'b1;
        expect_known = 1'b1;
        expect_buffer = 1'b0;
        repeat (CyclesInReset) @(negedge clk);

        // Release it between edges
        // In test mode the buffer is enabled at the first falling edge after the release.
        #12 rst_n = 1'b1;
        @(negedge clk);
        expect_buffer = test_en;
        repeat (CyclesAfter) @(negedge clk);

        // Run one read in test mode
        expect_known = 1'b0;
        if (test_en) begin
            #10 send({1'b0, 8'd3});
            repeat (15) @(negedge clk);
        end

        $display("ctrl_reset_tb: %0d samples, %0d unknown outputs, %0d wrong outputs", samples, unknown, wrong);
        $finish;
    end

endmodule
