// cabhold model record

`timescale 1ns / 1ps

module model_record;

    localparam real PERIOD_NS = 50.0;
    localparam real PI = 3.14159265358979;

    logic clk = 0;
    logic samp_en = 1;
    logic [4:0] trim = 0;
    real vinp = 0.6;
    real vinn = 0.6;
    real holdp, holdn, vtest;

    cabhold_model model (
        .clk(clk), .samp_en(samp_en), .selp(1'b0), .seln(1'b0), .buf_en(1'b0), .trim(trim),
        .vinp(vinp), .vinn(vinn), .holdp(holdp), .holdn(holdn), .vtest(vtest)
    );

    // Record: a coherent sine (default), a static sweep (+levels=N) or one long hold (+droop=NS)
    integer count = 128;
    integer signal_bin = 31;
    integer settle = 4;
    integer levels = 0;
    integer droop_ns = 0;
    integer code = 0;
    real amplitude = 0.4;
    real phase_deg = 228.9375;
    real held_level = 1.0;
    real input_level = 0.2;
    real frequency;
    string path = "record.txt";

    initial begin
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("bin=%d", signal_bin));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("levels=%d", levels));
        void'($value$plusargs("droop=%d", droop_ns));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase_deg));
        void'($value$plusargs("held=%f", held_level));
        void'($value$plusargs("input=%f", input_level));
        void'($value$plusargs("out=%s", path));
        trim = code[4:0];
        frequency = signal_bin / (count * PERIOD_NS);
        if (levels > 0)
            count = levels;
    end

    // Clock as in the transistor benches: high from 5 to 30 ns of every period
    initial begin
        #5.0;
        forever begin
            clk = 1;
            #(PERIOD_NS / 2);
            clk = 0;
            #(PERIOD_NS / 2);
        end
    end

    // Differential input at sample index k, or the sine at time t
    function automatic real level_at(integer k);
        return k < 0 ? -0.8 : -0.8 + 1.6 * k / (levels - 1);
    endfunction

    function automatic real input_at(real t);
        integer k;
        if (droop_ns > 0)
            return t < 2.0 * PERIOD_NS ? held_level - 0.6 : input_level - 0.6;
        if (levels > 0) begin
            k = $rtoi($floor((t - 1.0) / PERIOD_NS)) - settle;
            return level_at(k) / 2;
        end
        return amplitude * $sin(2.0 * PI * frequency * t + phase_deg * PI / 180.0);
    endfunction

    // Drive the input on the step grid
    // The model integrates half a step later, so each value is the input at that later time.
    initial begin
        #0;
        forever begin
            vinp = 0.6 + input_at($realtime + model.STEP_NS / 2);
            vinn = 1.2 - vinp;
            #(model.STEP_NS);
        end
    end

    // Read the held differential 20 ns after each falling clock edge
    initial begin
        integer handle;
        #1;
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_record: cannot write %s", path);

        // Hold one sample with samp_en low, the input moved to the other level
        if (droop_ns > 0) begin
            $display("model_record: hold at %.3f V for %0d ns with the input at %.3f V", held_level, droop_ns,
                     input_level);
            #(2.0 * PERIOD_NS - $realtime);
            samp_en = 0;
            #1.0;
            $fwrite(handle, "%.12e %.12e\n", holdp, holdn);
            #(droop_ns);
            $fwrite(handle, "%.12e %.12e\n", holdp, holdn);
            $fclose(handle);
            $finish;
        end

        if (levels > 0)
            $display("model_record: static sweep of %0d levels after %0d settling", levels, settle);
        else
            $display("model_record: %0d samples of bin %0d (%.6f MHz) after %0d settling", count, signal_bin,
                     frequency * 1e3, settle);
        for (int index = 0; index < count + settle; index++) begin
            #(30.0 + PERIOD_NS * index + 20.0 + 0.001 - $realtime);
            $fwrite(handle, "%.12e\n", holdp - holdn);
        end
        $fclose(handle);
        $finish;
    end

endmodule
