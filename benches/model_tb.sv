// Gunsol model with a coherent sine or a slow ramp at its input, one record line a sample
`timescale 1ps / 1fs

module gunsol_model_tb;

    // stimulus, from plusargs
    string stimulus = "sine";
    string record_path = "model_record.txt";
    int samples = 4096;
    int warmup = 16;
    int cycles = 1991;
    real amplitude = 0.38;
    real ramp_start = -0.4;
    real ramp_step = 0.0001;
    real fclk_mhz = 200.0;
    int input_step_ps = 10;

    real period_ps;
    int record;
    real first_sample_ps;
    localparam real FIRST_EDGE_PS = 1000.0;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    real vin = 0.0;
    logic [3:0] code;
    logic test_sdo;

    gunsol_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (1'b0),
        .test_en  (test_en),
        .vin      (vin),
        .code     (code),
        .test_sdo (test_sdo)
    );

    // Sample m is taken at the CLK edge warmup + m. The ramp holds sample m's value from half a
    // period before its edge to half a period after, as the transistor ramp does.
    function automatic real input_at(real t_ps);
        real since;
        int m;
        since = t_ps - first_sample_ps;
        if (stimulus == "sine") begin
            return amplitude * $sin(2.0 * PI * cycles / samples * since / period_ps);
        end
        m = $floor((since + period_ps / 2.0) / period_ps);
        if (m < 0) begin
            m = 0;
        end
        return ramp_start + m * ramp_step;
    endfunction

    initial begin
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("record=%s", record_path));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("ramp_start=%f", ramp_start));
        void'($value$plusargs("ramp_step=%f", ramp_step));
        void'($value$plusargs("fclk_mhz=%f", fclk_mhz));
        void'($value$plusargs("input_step_ps=%d", input_step_ps));
        if (stimulus != "sine" && stimulus != "ramp") begin
            $fatal(1, "gunsol_model_tb: unknown stimulus %s", stimulus);
        end
        if (samples < 1 || warmup < 4 || input_step_ps < 1) begin
            $fatal(1, "gunsol_model_tb: samples, warmup or input step out of range");
        end
        period_ps = 1.0e6 / fclk_mhz;
        first_sample_ps = FIRST_EDGE_PS + warmup * period_ps;

        record = $fopen(record_path, "w");
        if (record == 0) begin
            $fatal(1, "gunsol_model_tb: cannot write %s", record_path);
        end
        $fdisplay(record, "vin code");
    end

    // Input changes half an input step off the clock grid, so that no change meets an edge
    initial begin
        #(input_step_ps / 2.0);
        forever begin
            vin = input_at($realtime);
            #(input_step_ps);
        end
    end

    initial begin
        #(FIRST_EDGE_PS / 2.0) rst_n = 1'b1;
    end

    initial begin
        #(FIRST_EDGE_PS);
        forever begin
            clk = 1'b1;
            #(period_ps / 2.0) clk = 1'b0;
            #(period_ps / 2.0);
        end
    end

    // Record: the input at edge n and the code that it gives, read in the middle of cycle n + 3
    real at_edge [0:7];
    int edge_count = 0;

    always @(posedge clk) begin
        at_edge[edge_count % 8] = vin;
        edge_count++;
    end

    always @(negedge clk) begin
        int n;
        n = edge_count - 1 - 3;
        if (n >= warmup && n < warmup + samples) begin
            if ($isunknown(code)) begin
                $fatal(1, "gunsol_model_tb: unknown code for sample %0d", n - warmup);
            end
            $fdisplay(record, "%.9f %0d", at_edge[n % 8], code);
        end
        if (n == warmup + samples - 1) begin
            $fclose(record);
            $finish;
        end
    end

endmodule
