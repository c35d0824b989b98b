// Encoder in test mode on an ideal converter with comparator 5 40 mV late, for tests/tester.test.
// It writes the test-mode record of a 5 mV-a-frame ramp, rising or with +falling, to the file that
// +record= names. With +late, TEST_EN meets the synchronizer one edge after the record's edge 0.
module tester_readout_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic [15:1] thermometer = '0;
    logic [3:0] code;
    logic test_sdo;
    real trips [1:15];
    real start;
    real step;
    real vin;
    string path;
    integer handle;
    int late;

    gunsol_encoder encoder (
        .clk(clk), .rst_n(rst_n), .pd(1'b0), .test_en(test_en), .thermometer(thermometer),
        .code(code), .test_sdo(test_sdo)
    );

    initial begin
        if (!$value$plusargs("record=%s", path)) begin
            $display("no +record=FILE");
            $fatal(1);
        end
        start = $test$plusargs("falling") ? 0.4525 : -0.4525;
        step = $test$plusargs("falling") ? -0.005 : 0.005;
        for (int k = 1; k <= 15; k++) begin
            trips[k] = -0.35 + 0.05 * (k - 1);
        end
        trips[5] = -0.11;
        late = $test$plusargs("late") ? 1 : 0;
        handle = $fopen(path, "w");
        $fdisplay(handle, "vin sdo");

        // a few cycles out of reset before TEST_EN rises
        #3 rst_n = 1'b1;
        repeat (5) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end

        // Edge 0 is the first with TEST_EN high at the pin. The comparators decide at each edge
        // and the encoder captures their word at the next.
        for (int n = 0; n < 2 + 16 * 182; n++) begin
            vin = start + n * step / 16.0;
            if (n == late) begin
                test_en = 1'b1;
            end
            #5 clk = 1'b1;
            #1;
            for (int k = 1; k <= 15; k++) begin
                thermometer[k] = vin > trips[k];
            end
            $fdisplay(handle, "%.9f %0d", vin, test_sdo);
            #4 clk = 1'b0;
        end
        $fclose(handle);
        $finish;
    end
endmodule
