// cabhold test-mode controller

module cabhold_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic sdi,
    input  logic sen,
    output logic samp_en,
    output logic selp,
    output logic seln,
    output logic buf_en,
    output logic hold_o
);

    localparam int CommandBits = 9;
    localparam logic [7:0] AcquireCycles = 8'd8;

    logic [8:0] command;
    logic [3:0] bit_count;
    logic       sen_last;
    logic       acquiring;
    logic       holding;
    logic [7:0] cycle_count;
    logic       clock_enable;
    logic       clock_inverted;
    logic       gated_clock;

    // Keep the clock running in test mode and until every flop is back at its reset value
    assign clock_enable = test_en | buf_en | selp | seln | acquiring | holding | sen_last
                        | (|command) | (|bit_count) | (|cycle_count);

    // Gate the inverted clock
    // The gate latch is transparent while clk is high and the flops fire on the
    // rising edge of gated_clock, which is the falling edge of clk, so the enable
    // changes only while the latch is closed.
    assign clock_inverted = ~clk;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clock),
        .CLK (clock_inverted),
        .GATE(clock_enable)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clock_inverted) enable_latched = clock_enable;
    end

    assign gated_clock = clock_inverted & enable_latched;
`endif

    // Decode the end of a command
    wire command_done = sen_last & ~sen;
    wire busy = acquiring | holding;
    wire command_valid = command_done & (bit_count == 4'(CommandBits))
                       & (|command[7:0]) & ~busy;

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            command     <= '0;
            bit_count   <= '0;
            sen_last    <= 1'b0;
            acquiring   <= 1'b0;
            holding     <= 1'b0;
            cycle_count <= '0;
            selp        <= 1'b0;
            seln        <= 1'b0;
            buf_en      <= 1'b0;
        end else if (!test_en) begin
            command     <= '0;
            bit_count   <= '0;
            sen_last    <= 1'b0;
            acquiring   <= 1'b0;
            holding     <= 1'b0;
            cycle_count <= '0;
            selp        <= 1'b0;
            seln        <= 1'b0;
            buf_en      <= 1'b0;
        end else begin
            buf_en   <= 1'b1;
            sen_last <= sen;

            // Shift the command in
            // A command that overlaps a read is spoiled by pinning the bit count
            // at its maximum, so it can never end with exactly nine bits.
            if (sen) begin
                if (busy) begin
                    bit_count <= '1;
                end else begin
                    command <= {command[7:0], sdi};
                    if (bit_count != '1) bit_count <= bit_count + 4'd1;
                end
            end else begin
                bit_count <= '0;
            end

            // Sequence the read
            if (command_valid) begin
                selp        <= ~command[8];
                seln        <= command[8];
                acquiring   <= 1'b1;
                cycle_count <= AcquireCycles - 8'd1;
            end else if (acquiring) begin
                if (cycle_count == '0) begin
                    acquiring   <= 1'b0;
                    holding     <= 1'b1;
                    cycle_count <= command[7:0] - 8'd1;
                end else begin
                    cycle_count <= cycle_count - 8'd1;
                end
            end else if (holding) begin
                if (cycle_count == '0) begin
                    holding <= 1'b0;
                end else begin
                    cycle_count <= cycle_count - 8'd1;
                end
            end
        end
    end

    assign samp_en = ~holding;
    assign hold_o  = holding;

endmodule
