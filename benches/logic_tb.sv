// Self-checking testbench of the encoder around the real-number model, with the reset test
`timescale 1ps / 1fs

module logic_tb;

    localparam realtime period = 5000.0;
    localparam real step = 0.8 / 256.0;
    localparam real guard = 50.0e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       test_en = 1'b0;
    real        vin = 0.0;
    wire [3:0]  code;
    wire        test_sdo;

    gunsol_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .test_en  (test_en),
        .vin      (vin),
        .code     (code),
        .test_sdo (test_sdo)
    );

    always #(period / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int skipped = 0;
    int unknowns = 0;
    bit reset_seen = 1'b0;

    task automatic fail(string message);
        failures++;
        if (failures <= 20) begin
            $display("FAIL at %0t ps: %s", $realtime, message);
        end
    endtask

    function automatic real threshold(int k);
        return -0.40 + 0.05 * k;
    endfunction

    function automatic int ideal_code(real v);
        int count = 0;
        for (int k = 1; k <= 15; k++) begin
            if (v > threshold(k)) begin
                count++;
            end
        end
        return count;
    endfunction

    function automatic bit near_threshold(real v);
        for (int k = 1; k <= 15; k++) begin
            if (v - threshold(k) < guard && threshold(k) - v < guard) begin
                return 1'b1;
            end
        end
        return 1'b0;
    endfunction

    function automatic logic [15:1] word_of(int c);
        logic [15:1] word = '0;
        for (int k = 1; k <= c; k++) begin
            word[k] = 1'b1;
        end
        return word;
    endfunction

    // Preamplifier pole of the reference, at the bandwidth that the model reads from the same file
    real bandwidth_hz = 0.0;

    initial begin
        string path, line, key;
        int handle;
        real value;
        if ($value$plusargs("gunsol_params=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) begin
                $fatal(1, "logic_tb: cannot read %s", path);
            end
            while ($fgets(line, handle)) begin
                if ($sscanf(line, "%s %f", key, value) == 2 && key == "bandwidth_hz") begin
                    bandwidth_hz = value;
                end
            end
            $fclose(handle);
        end
    end

    real reference_state = 0.0;
    real reference_held = 0.0;
    realtime reference_change = 0.0;

    function automatic real reference_at(realtime now);
        if (bandwidth_hz <= 0.0) begin
            return reference_held;
        end
        return reference_held + (reference_state - reference_held)
            * $exp(-(now - reference_change) * 1.0e-12 * 2.0 * 3.141592653589793 * bandwidth_hz);
    endfunction

    task automatic drive(real value);
        reference_state = reference_at($realtime);
        reference_held = value;
        reference_change = $realtime;
        vin = value;
    endtask

    // Expected codes by sample edge. The sample of edge n is on code after edge n + 3, so the
    // last four edges are enough.
    int edge_count = -1;
    bit sampling = 1'b0;
    bit planting = 1'b0;
    int expected_code [0:3];
    int expected_edge [0:3] = '{-1, -1, -1, -1};
    logic [15:1] planted = '0;
    int planted_code = 0;

    task automatic expect_code(int edge_number, int value);
        expected_code[edge_number % 4] = value;
        expected_edge[edge_number % 4] = edge_number;
    endtask

    task automatic forget_codes;
        for (int i = 0; i < 4; i++) begin
            expected_edge[i] = -1;
        end
    endtask

    always @(posedge clk) begin
        real v;
        edge_count++;
        if (sampling && rst_n) begin
            v = reference_at($realtime);
            if (near_threshold(v)) begin
                skipped++;
            end else begin
                expect_code(edge_count, ideal_code(v));
            end
        end
    end

    // A planted word changes only at the falling edge, so the word captured at edge n stands for
    // the comparators' decision at edge n - 1. It is read 1 ns after the edge to keep clear of
    // the process that changes it.
    always @(posedge clk) begin
        #1000;
        if (planting && rst_n) begin
            expect_code(edge_count - 1, planted_code);
        end
    end

    // Unknowns after reset, and code against its sample three edges back
    task automatic count_unknowns;
        for (int i = 0; i < 4; i++) begin
            if (code[i] !== 1'b0 && code[i] !== 1'b1) begin
                unknowns++;
            end
        end
        if (test_sdo !== 1'b0 && test_sdo !== 1'b1) begin
            unknowns++;
        end
    endtask

    int low_edges = 0;

    always @(posedge clk) begin
        low_edges = test_en ? 0 : low_edges + 1;
    end

    always @(negedge clk) begin
        int sample;
        if (reset_seen) begin
            count_unknowns();
        end
        sample = edge_count - 3;
        if (sample >= 0 && expected_edge[sample % 4] == sample) begin
            checks++;
            if (code !== expected_code[sample % 4]) begin
                fail($sformatf("code %0d after edge %0d, expected %0d", code, edge_count,
                    expected_code[sample % 4]));
            end
        end
        // two synchronizer stages and the frame register
        if (low_edges >= 3 && rst_n) begin
            checks++;
            if (test_sdo !== 1'b0) begin
                fail("TEST_SDO is not 0 with TEST_EN low");
            end
        end
    end

    // Outputs right after an asynchronous reset, before any clock edge can act
    task automatic check_cleared(string when);
        #100;
        count_unknowns();
        checks++;
        if (code !== 4'd0 || test_sdo !== 1'b0) begin
            fail($sformatf("code %b, TEST_SDO %b %s", code, test_sdo, when));
        end
    endtask

    // Test-mode record: one line a cycle from edge 0, the input at that edge and TEST_SDO after it.
    // On a ramp, frame m samples step m at edge 16m and every other edge gets the mirrored input,
    // so a word taken one cycle early or late reads far off. The input moves 100 ps after each
    // edge, which leaves the preamplifier pole 12 time constants to settle.
    task automatic record_frames(string path, int frames, bit ramp);
        int handle;
        real value;
        handle = $fopen(path, "w");
        if (handle == 0) begin
            $fatal(1, "logic_tb: cannot write %s", path);
        end
        $fdisplay(handle, "vin sdo");
        @(posedge clk);
        #100;
        for (int n = 0; n < 2 + 16 * frames; n++) begin
            if (ramp) begin
                value = -0.40 + (n / 16 + 0.5) * step;
                drive(n % 16 == 0 ? value : -value);
            end
            if (n == 0) begin
                test_en = 1'b1;
            end
            value = vin;
            @(posedge clk);
            #100;
            $fdisplay(handle, "%.9f %b", value, test_sdo);
        end
        $fclose(handle);
        test_en = 1'b0;
    endtask

    // Edges of the encoder's gated clock while PD is high
    bit counting_gated = 1'b0;
    int gated_edges = 0;

    always @(posedge dut.encoder.gated_clk) begin
        if (counting_gated) begin
            gated_edges++;
        end
    end

    task automatic expect_now(int value, string when);
        checks++;
        if (code !== value) begin
            fail($sformatf("code %0d %s, expected %0d", code, when, value));
        end
    endtask

    string record_dir = ".";

    initial begin
        void'($value$plusargs("record_dir=%s", record_dir));

        // Reset before the clock's first edge, then over four edges
        #1000;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        check_cleared("after reset with no CLK edge yet");
        repeat (4) @(posedge clk);
        @(negedge clk);
        check_cleared("after four edges in reset");
        rst_n = 1'b1;

        // Ramp over the full scale, each of 256 steps held for four cycles
        sampling = 1'b1;
        for (int i = 0; i < 256; i++) begin
            drive(-0.40 + (i + 0.5) * step);
            repeat (4) @(negedge clk);
        end

        // Near-Nyquist sine, 31 periods in 64 samples at 0.95 of full scale. The input moves
        // every 50 ps, off the edges, so that model and reference see the same steps.
        sampling = 1'b0;
        begin
            realtime start;
            real frequency;
            start = $realtime;
            frequency = 31.0 / 64.0 / (period * 1.0e-12);
            #25;
            while ($realtime < start + 264 * period) begin
                drive(0.95 * 0.40 * $sin(2.0 * 3.141592653589793 * frequency * ($realtime - start) * 1.0e-12));
                if ($realtime >= start + 8 * period) begin
                    sampling = 1'b1;
                end
                #50;
            end
            sampling = 1'b0;
        end
        @(negedge clk);
        drive(0.0);

        // Single bubbles forced into the comparator outputs, a 0 among the ones or a 1 among the
        // zeros, at every code. Majority of three restores a bubble two or more bits from the
        // transition. One bit away it also takes the lone bit beyond it, so the code moves one
        // LSB towards the bubble (ones up to T(c - 2) and T(c), say, give c - 1).
        force dut.thermometer = planted;
        planting = 1'b1;
        for (int c = 0; c <= 15; c++) begin
            for (int k = 1; k <= 15; k++) begin
                if (k == c || k == c + 1) begin
                    continue;
                end
                planted = word_of(c);
                planted[k] = ~planted[k];
                planted_code = k == c - 1 ? c - 1 : k == c + 2 ? c + 1 : c;
                @(negedge clk);
            end
        end
        planting = 1'b0;
        release dut.thermometer;
        repeat (4) @(negedge clk);

        // Test-mode frames of a ramp, a frame every 3.125 mV
        sampling = 1'b1;
        record_frames({record_dir, "/logic_ramp_frames.txt"}, 256, 1'b1);

        // Raw word with a planted bubble on T4 at the centre of code 9: the frames carry the
        // bubble and code stays corrected
        sampling = 1'b0;
        repeat (4) @(negedge clk);
        drive(-0.375 + 0.05 * 9);
        planted = word_of(9);
        planted[4] = 1'b0;
        planted_code = 9;
        force dut.thermometer = planted;
        planting = 1'b1;
        $display("planted_word = %b", planted);
        record_frames({record_dir, "/logic_bubble_frames.txt"}, 4, 1'b0);

        // Reset in the middle of a frame, off the clock edges
        test_en = 1'b1;
        repeat (9) @(negedge clk);
        #1300;
        rst_n = 1'b0;
        forget_codes();
        check_cleared("after reset in test mode");
        repeat (2) @(posedge clk);
        @(negedge clk);
        check_cleared("after two edges of reset in test mode");
        test_en = 1'b0;
        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        planting = 1'b0;
        release dut.thermometer;
        repeat (4) @(negedge clk);

        // Power-down with CLK running, from the centre of code 5 to that of code 10. The clock gate
        // passes the two edges that PD needs to cross its synchronizer and then none, so D holds 5.
        // After the release the gate opens at the third edge, which captures the decision of the
        // second, so D holds 5 after edges 1 to 4 and reads 10 after edge 5.
        drive(-0.375 + 0.05 * 5);
        sampling = 1'b1;
        repeat (8) @(negedge clk);
        #1300;
        sampling = 1'b0;
        pd = 1'b1;
        gated_edges = 0;
        counting_gated = 1'b1;
        drive(-0.375 + 0.05 * 10);
        for (int n = 1; n <= 20; n++) begin
            @(negedge clk);
            expect_now(5, $sformatf("after edge %0d of power-down", n));
        end
        #1300;
        pd = 1'b0;
        counting_gated = 1'b0;
        checks++;
        if (gated_edges != 2) begin
            fail($sformatf("the encoder's clock passed %0d edges in power-down, expected 2", gated_edges));
        end
        $display("gated_edges_asleep = %0d", gated_edges);
        for (int n = 1; n <= 5; n++) begin
            @(negedge clk);
            expect_now(n < 5 ? 5 : 10, $sformatf("after edge %0d from the release", n));
            if (n == 1) begin
                sampling = 1'b1;
            end
        end
        repeat (16) @(negedge clk);
        sampling = 1'b0;
        repeat (4) @(negedge clk);

        $display("checks = %0d", checks);
        $display("skipped = %0d", skipped);
        $display("bench_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $display("logic_tb finished");
        $finish;
    end

endmodule
