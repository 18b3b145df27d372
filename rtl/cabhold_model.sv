// cabhold real-number model

`timescale 1ns / 1ps

module cabhold_model (
    input  logic       clk,
    input  logic       samp_en,
    input  logic       selp,
    input  logic       seln,
    input  logic       buf_en,
    input  logic [4:0] trim,
    input  real        vinp,
    input  real        vinn,
    output real        holdp,
    output real        holdn,
    output real        vtest
);

    localparam int P = 0;
    localparam int N = 1;
    localparam real STEP_NS = 0.02;
    localparam real COMMON_MODE = 0.6;
    localparam int LEAK_POINTS = 3;

    // Track while clk and samp_en are high
    // samp_en changes only while clk is low, so the product never glitches.
    logic track;
    assign track = clk & samp_en;

    // Parameters from +params=FILE, ideal without it
    bit ideal = 1;
    string names[$];
    real values[$];
    bit seen[$];

    real rsource;
    real temperature;
    real cs [2];
    real ron [2][4];
    real cut [2][3];
    real pedestal_coefficient [2][5];
    real feedthrough [2];
    real trim_step [2];
    real noise_rms [2];
    real leak [2][LEAK_POINTS][LEAK_POINTS][LEAK_POINTS];
    integer seed = 1;

    function automatic string side_name(int side);
        return side == P ? "p" : "n";
    endfunction

    // Leakage table axes: held and input at 0.2, 0.6 and 1.0 V, at -40, 27 and 85 C
    function automatic real leak_level(int k);
        return 0.2 + 0.4 * k;
    endfunction

    function automatic real leak_temperature(int k);
        return k == 0 ? -40.0 : k == 1 ? 27.0 : 85.0;
    endfunction

    function automatic string level_name(real level);
        return $sformatf("%.1f", level);
    endfunction

    function automatic string temperature_name(real celsius);
        return $sformatf("%0d", $rtoi(celsius));
    endfunction

    task automatic declare(string name);
        names.push_back(name);
        values.push_back(0.0);
        seen.push_back(0);
    endtask

    function automatic int find(string name);
        foreach (names[index])
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real get(string name);
        return values[find(name)];
    endfunction

    task automatic declare_all();
        declare("rsource");
        declare("temperature");
        for (int side = P; side <= N; side++) begin
            string s = side_name(side);
            declare({"cs_", s});
            for (int k = 0; k < 4; k++) declare($sformatf("ron_%s_%0d", s, k));
            for (int k = 0; k < 3; k++) declare($sformatf("cut_%s_%0d", s, k));
            for (int k = 0; k < 5; k++) declare($sformatf("pedestal_%s_%0d", s, k));
            declare({"feedthrough_", s});
            declare({"trim_step_", s});
            declare({"noise_", s});
            for (int t = 0; t < LEAK_POINTS; t++)
                for (int h = 0; h < LEAK_POINTS; h++)
                    for (int i = 0; i < LEAK_POINTS; i++)
                        declare(leak_name(side, t, h, i));
        end
    endtask

    function automatic string leak_name(int side, int t, int h, int i);
        return $sformatf("leak_%s_t%s_h%s_i%s", side_name(side), temperature_name(leak_temperature(t)),
                         level_name(leak_level(h)), level_name(leak_level(i)));
    endfunction

    // Read one name and value a line
    // An unknown, repeated or missing name stops the run, so no parameter is ever left at a default.
    task automatic read_parameters(string path);
        integer handle, fields, index;
        string name;
        real value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cabhold_model: cannot read parameter file %s", path);
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %f\n", name, value);
            if (fields <= 0)
                break;
            if (fields != 2)
                $fatal(1, "cabhold_model: %s: no value after %s", path, name);
            index = find(name);
            if (index < 0)
                $fatal(1, "cabhold_model: %s: unknown parameter %s", path, name);
            if (seen[index])
                $fatal(1, "cabhold_model: %s: %s given twice", path, name);
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(handle);
        foreach (names[index])
            if (!seen[index])
                $fatal(1, "cabhold_model: %s: parameter %s is missing", path, names[index]);
    endtask

    task automatic unpack_parameters();
        rsource = get("rsource");
        temperature = get("temperature");
        for (int side = P; side <= N; side++) begin
            string s = side_name(side);
            cs[side] = get({"cs_", s});
            for (int k = 0; k < 4; k++) ron[side][k] = get($sformatf("ron_%s_%0d", s, k));
            for (int k = 0; k < 3; k++) cut[side][k] = get($sformatf("cut_%s_%0d", s, k));
            for (int k = 0; k < 5; k++) pedestal_coefficient[side][k] = get($sformatf("pedestal_%s_%0d", s, k));
            feedthrough[side] = get({"feedthrough_", s});
            trim_step[side] = get({"trim_step_", s});
            noise_rms[side] = get({"noise_", s});
            for (int t = 0; t < LEAK_POINTS; t++)
                for (int h = 0; h < LEAK_POINTS; h++)
                    for (int i = 0; i < LEAK_POINTS; i++)
                        leak[side][t][h][i] = get(leak_name(side, t, h, i));
            if (cs[side] <= 0.0)
                $fatal(1, "cabhold_model: cs_%s must be positive", s);
        end
    endtask

    initial begin
        string path;
        integer given_seed;

        if ($value$plusargs("params=%s", path)) begin
            declare_all();
            read_parameters(path);
            unpack_parameters();
            set_temperature();
            ideal = 0;
            if ($value$plusargs("seed=%d", given_seed))
                seed = given_seed;
            $display("cabhold_model: parameters from %s at %.0f C", path, temperature);
            $display("cabhold_model: kT/C noise %.1f uV (P) and %.1f uV (N) rms, an estimate from .noise, seed %0d",
                     noise_rms[P] * 1e6, noise_rms[N] * 1e6, seed);
        end
    end

    // Switch on-resistance against the held level (ohm)
    function automatic real switch_resistance(int side, real v);
        real sum = 0.0;
        for (int k = 3; k >= 0; k--)
            sum = sum * (v - COMMON_MODE) + ron[side][k];
        return sum;
    endfunction

    // Delay from the falling clock to the switch cutting off (ns)
    // The gate falls at a finite slope and the switch opens once it passes vin + VT, so the instant moves with the input.
    function automatic real cut_delay(int side, real vin);
        real sum = 0.0;
        for (int k = 2; k >= 0; k--)
            sum = sum * (vin - COMMON_MODE) + cut[side][k];
        return sum * 1e9;
    endfunction

    // Held error from charge injection and gate feedthrough, at the cut-off input (V)
    function automatic real pedestal(int side, real vin);
        real sum = 0.0;
        for (int k = 4; k >= 0; k--)
            sum = sum * (vin - COMMON_MODE) + pedestal_coefficient[side][k];
        return sum;
    endfunction

    // Trim step on the side chosen by trim[4]
    function automatic real trim_shift(int side);
        int chosen = trim[4] ? N : P;
        return side == chosen ? trim[3:0] * trim_step[side] : 0.0;
    endfunction

    // Linear interpolation in a three-point table, extrapolated at the ends
    function automatic real interpolate(real x0, real x1, real x2, real y0, real y1, real y2, real x);
        return x < x1 ? y0 + (y1 - y0) * (x - x0) / (x1 - x0) : y1 + (y2 - y1) * (x - x1) / (x2 - x1);
    endfunction

    // Leakage table at the operating temperature, interpolated linearly between -40, 27 and 85 C and clamped
    real leak_now [2][LEAK_POINTS][LEAK_POINTS];

    task automatic set_temperature();
        real celsius = temperature < -40.0 ? -40.0 : temperature > 85.0 ? 85.0 : temperature;
        for (int side = P; side <= N; side++)
            for (int h = 0; h < LEAK_POINTS; h++)
                for (int i = 0; i < LEAK_POINTS; i++)
                    leak_now[side][h][i] = interpolate(leak_temperature(0), leak_temperature(1), leak_temperature(2),
                                                       leak[side][0][h][i], leak[side][1][h][i], leak[side][2][h][i],
                                                       celsius);
    endtask

    // Current out of the held node in hold (A), bilinear in held level and input
    function automatic real leakage(int side, real held, real vin);
        real by_held [LEAK_POINTS];
        for (int h = 0; h < LEAK_POINTS; h++)
            by_held[h] = interpolate(0.2, 0.6, 1.0, leak_now[side][h][0], leak_now[side][h][1], leak_now[side][h][2], vin);
        return interpolate(0.2, 0.6, 1.0, by_held[0], by_held[1], by_held[2], held);
    endfunction

    // Held-node state per side
    real held_p = 0.6;
    real held_n = 0.6;
    real node [2] = '{0.6, 0.6};
    real held [2] = '{0.6, 0.6};
    real input_at_cut [2] = '{0.6, 0.6};
    real input_before [2];
    bit conducting [2] = '{0, 0};
    real edge_time;

    function automatic real input_of(int side);
        return side == P ? vinp : vinn;
    endfunction

    // Track into Cs through Rsource + Ron(v): dv/dt = (vin - v) / ((Rsource + Ron(v)) Cs)
    // The update is exact for an input that is linear across the step, so the step sets no delay.
    function automatic real track_step(int side, real v, real vin_start, real vin_end, real span_ns);
        real tau = (rsource + switch_resistance(side, v)) * cs[side] * 1e9;
        real slope = (vin_end - vin_start) / span_ns;
        return vin_end - slope * tau + (v - vin_start + slope * tau) * $exp(-span_ns / tau);
    endfunction

    // Open the switch: freeze the tracked level and add pedestal, trim and kT/C noise
    task automatic open_switch(int side, real v, real vin);
        real noise = noise_rms[side] * $dist_normal(seed, 0, 1000000) / 1.0e6;
        input_at_cut[side] = vin;
        held[side] = v + pedestal(side, vin) + trim_shift(side) + noise;
        conducting[side] = 0;
    endtask

    // Droop and hold-mode input feedthrough
    function automatic real hold_output(int side, real vin);
        return held[side] + feedthrough[side] * (vin - input_at_cut[side]);
    endfunction

    // Advance one side by one step, opening the switch where the falling gate passes vin + VT
    task automatic advance(int side, real start, real now);
        real vin = input_of(side);
        real vin_start = input_before[side];
        real late_start, late_end, fraction, vin_cut;

        input_before[side] = vin;
        if (!conducting[side]) begin
            held[side] -= leakage(side, held[side], vin) / cs[side] * (now - start) * 1e-9;
            return;
        end

        late_start = start - edge_time - cut_delay(side, vin_start);
        late_end = now - edge_time - cut_delay(side, vin);
        if (track || late_end < 0.0) begin
            node[side] = track_step(side, node[side], vin_start, vin, now - start);
            return;
        end

        fraction = late_start >= 0.0 ? 0.0 : -late_start / (late_end - late_start);
        vin_cut = vin_start + (vin - vin_start) * fraction;
        if (fraction > 0.0)
            node[side] = track_step(side, node[side], vin_start, vin_cut, (now - start) * fraction);
        open_switch(side, node[side], vin_cut);
    endtask

    always @(posedge track) begin
        if (!ideal)
            for (int side = P; side <= N; side++) begin
                node[side] = hold_output(side, input_of(side)) - trim_shift(side);
                conducting[side] = 1;
            end
    end

    always @(negedge track)
        edge_time = $realtime;

    // Fixed-step integration of both sides
    // Steps fall half a step off the bench's time grid, so a clock edge never races a step.
    initial begin
        wait (!ideal);
        #(STEP_NS / 2);
        input_before[P] = vinp;
        input_before[N] = vinn;
        forever begin
            #(STEP_NS);
            advance(P, $realtime - STEP_NS, $realtime);
            advance(N, $realtime - STEP_NS, $realtime);
            held_p = conducting[P] ? node[P] : hold_output(P, vinp);
            held_n = conducting[N] ? node[N] : hold_output(N, vinn);
        end
    end

    // Ideal tracking and holding
    always @(vinp or vinn or track) begin
        if (ideal && track) begin
            held_p = vinp;
            held_n = vinn;
        end
    end

    assign holdp = held_p;
    assign holdn = held_n;

    // Test path
    assign vtest = !buf_en ? 0.0 : selp ? held_p : seln ? held_n : 0.0;

endmodule
