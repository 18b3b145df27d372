// cabhold model check bench

`timescale 1ns / 1ps

module model_check_tb;

    logic clk = 0;
    logic samp_en = 1;
    logic selp = 0;
    logic seln = 0;
    logic buf_en = 0;
    logic [4:0] trim = 0;
    real vinp = 0.7;
    real vinn = 0.5;
    real holdp, holdn, vtest;

    cabhold_model model (
        .clk(clk), .samp_en(samp_en), .selp(selp), .seln(seln), .buf_en(buf_en), .trim(trim),
        .vinp(vinp), .vinn(vinn), .holdp(holdp), .holdn(holdn), .vtest(vtest)
    );

    integer cycles = 4;
    integer hold_ns = 0;
    integer code = 0;
    real slope = 0.0;

    // Clock as in the transistor benches; the inputs ramp at a fixed slope through every falling edge
    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("hold=%d", hold_ns));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("vinp=%f", vinp));
        void'($value$plusargs("vinn=%f", vinn));
        void'($value$plusargs("slope=%f", slope));
        trim = code[4:0];
        #5.0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            clk = 1;
            #25.0;
            clk = 0;
            #20.0;
            $display("held %0d %.9e %.9e", cycle, holdp, holdn);
            selp = 1;
            buf_en = 1;
            #1.0;
            $display("vtest %0d %.9e", cycle, vtest);
            selp = 0;
            buf_en = 0;
            #4.0;
        end

        // Long hold for droop, with samp_en low from the next falling edge
        if (hold_ns > 0) begin
            samp_en = 0;
            #(hold_ns);
            $display("after %0d %.9e %.9e", hold_ns, holdp, holdn);
        end
        $finish;
    end

    // Input ramps through each falling edge at 30 + 50k ns
    initial begin
        real base_p, base_n, phase;
        #0;
        base_p = vinp;
        base_n = vinn;
        forever begin
            phase = $realtime - 30.0 - 50.0 * $floor(($realtime - 5.0) / 50.0);
            if (slope != 0.0) begin
                vinp = base_p + slope * phase;
                vinn = base_n - slope * phase;
            end
            #0.01;
        end
    end

endmodule
