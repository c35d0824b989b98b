// Encoder as seen by ngspice's d_cosim: one input and one output vector, because vlnggen reorders ports
module gunsol_cosim (
    input  wire [18:0] digital_in,
    output wire [4:0]  digital_out
);

    gunsol_encoder encoder (
        .clk         (digital_in[18]),
        .rst_n       (digital_in[17]),
        .pd          (digital_in[16]),
        .test_en     (digital_in[15]),
        .thermometer (digital_in[14:0]),
        .code        (digital_out[4:1]),
        .test_sdo    (digital_out[0])
    );

endmodule
