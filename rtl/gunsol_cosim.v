// Encoder as seen by ngspice's d_cosim: one input and one output vector, because vlnggen reorders ports
module gunsol_cosim (
    input  wire [16:0] digital_in,
    output wire [3:0]  digital_out
);

    gunsol_encoder encoder (
        .clk         (digital_in[16]),
        .rst_n       (digital_in[15]),
        .thermometer (digital_in[14:0]),
        .code        (digital_out)
    );

endmodule
