// cabhold controller for co-simulation

`timescale 1ns / 1ps

module cabhold_ctrl_cosim (
    input  logic [4:0] pins_in,
    output logic [4:0] pins_out
);

    // Map the pins in the order of the d_cosim instance, first pin at the top bit
    cabhold_ctrl control (
        .clk    (pins_in[4]),
        .rst_n  (pins_in[3]),
        .test_en(pins_in[2]),
        .sdi    (pins_in[1]),
        .sen    (pins_in[0]),
        .samp_en(pins_out[4]),
        .selp   (pins_out[3]),
        .seln   (pins_out[2]),
        .buf_en (pins_out[1]),
        .hold_o (pins_out[0])
    );

endmodule
