// Thermometer to binary encoder of the Gunsol flash converter.
// We capture T[15:1] on the rising CLK edge, replace each bit by the majority of itself and its two
// neighbours (single-bubble correction), encode the corrected word straight into Gray code and register it,
// then convert Gray to binary into code (D[3:0] of the macro). A late or wrong comparator therefore disturbs one Gray bit only.
// In test mode the raw captured word is copied into a shift register every 16 cycles and sent on test_sdo
// as a start bit and T15 down to T1, so a tester can see each comparator behind the bubble correction.
// PD stops every flop but its own synchronizer through the kit's clock gate, so code keeps its last value asleep.
module gunsol_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        test_en,
    input  logic [15:1] thermometer,
    output logic [3:0]  code,
    output logic        test_sdo
);

    // Power-down. PD is asynchronous to CLK, so two flops on the free-running clock take it in
    // before it reaches the gate. The gate then passes the third edge after PD falls.
    logic [1:0] pd_sync;
    logic       gated_clk;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sync <= '0;
        end else begin
            pd_sync <= {pd_sync[0], pd};
        end
    end

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (~pd_sync[1]),
        .GCLK (gated_clk)
    );

    logic [15:1] captured;
    logic [15:1] corrected;
    logic [3:0]  gray_next;
    logic [3:0]  gray;

    // bubble correction, T0 = 1 and T16 = 0 at the ends
    logic [16:0] padded;
    assign padded = {1'b0, captured, 1'b1};

    for (genvar k = 1; k <= 15; k++) begin : majority
        assign corrected[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);
    end

    // Gray bits from the transitions of the corrected word
    assign gray_next[3] = corrected[8];
    assign gray_next[2] = corrected[4] & ~corrected[12];
    assign gray_next[1] = (corrected[2] & ~corrected[6]) | (corrected[10] & ~corrected[14]);
    assign gray_next[0] = (corrected[1] & ~corrected[3]) | (corrected[5] & ~corrected[7])
                        | (corrected[9] & ~corrected[11]) | (corrected[13] & ~corrected[15]);

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            captured <= '0;
            gray     <= '0;
            code     <= '0;
        end else begin
            captured <= thermometer;
            gray     <= gray_next;
            code     <= {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1], gray[3] ^ gray[2] ^ gray[1] ^ gray[0]};
        end
    end

    // Test mode. TEST_EN comes from the chip's test controller, asynchronous to CLK.
    logic [1:0]  test_sync;
    logic [3:0]  frame_count;
    logic [15:0] frame;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= '0;
        end else begin
            test_sync <= {test_sync[0], test_en};
        end
    end

    // start bit and raw word, loaded on count 0 and shifted out MSB first
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_count <= '0;
            frame       <= '0;
        end else if (!test_sync[1]) begin
            frame_count <= '0;
            frame       <= '0;
        end else begin
            frame_count <= frame_count + 4'd1;
            if (frame_count == 4'd0) begin
                frame <= {1'b1, captured};
            end else begin
                frame <= {frame[14:0], 1'b0};
            end
        end
    end

    assign test_sdo = frame[15] & test_sync[1];

endmodule
