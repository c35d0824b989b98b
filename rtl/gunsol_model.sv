// Real-number model of the Gunsol analog path, driving the encoder RTL.
// The differential input passes the preamplifier's single pole, and at every rising CLK edge comparator k
// decides whether its input, gain_k x (v - threshold_k), lies above the comparator's own offset.
// We hand the fifteen decisions to the real encoder, so the sample taken at edge n is on code after edge n + 3.
// In power-down the comparators make no decision and hold the last one, as their latches do.
// Parameters come from the file given by +gunsol_params=FILE; without it the model is the ideal converter.
`timescale 1ps / 1fs

module gunsol_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test_en,
    input  real        vin,
    output logic [3:0] code,
    output logic       test_sdo
);

    // ideal converter unless a parameter file says otherwise
    real threshold [1:15];
    real offset [1:15];
    real gain [1:15];
    real bandwidth_hz;

    initial begin
        for (int k = 1; k <= 15; k++) begin
            threshold[k] = -0.40 + 0.05 * k;
            offset[k] = 0.0;
            gain[k] = 1.0;
        end
        bandwidth_hz = 0.0;
        load_parameters();
    end

    // One line a value: "bandwidth_hz F", "threshold K F", "offset K F" or "gain K F". Every value
    // must be given exactly once, so that a truncated file stops the run instead of mixing in ideal values.
    task automatic load_parameters;
        string path, line, key, index, number, extra;
        int handle, k, fields;
        real value;
        int bandwidth_count;
        int threshold_count [1:15];
        int offset_count [1:15];
        int gain_count [1:15];

        if (!$value$plusargs("gunsol_params=%s", path)) begin
            return;
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "gunsol_model: cannot read parameter file %s", path);
        end

        bandwidth_count = 0;
        for (k = 1; k <= 15; k++) begin
            threshold_count[k] = 0;
            offset_count[k] = 0;
            gain_count[k] = 0;
        end

        // Icarus reads "x" as a number under %d and stops a number early without a word, so every
        // field is read as a word and checked here.
        while ($fgets(line, handle)) begin
            key = "";
            fields = $sscanf(line, "%s %s %s %s", key, index, number, extra);
            if (fields < 1 || key[0] == "#") begin
                continue;
            end
            if (key == "bandwidth_hz") begin
                if (fields != 2 || !is_real(index)) begin
                    $fatal(1, "gunsol_model: bad line in %s: %s", path, line);
                end
                value = index.atoreal();
                if (value <= 0.0) begin
                    $fatal(1, "gunsol_model: bandwidth_hz is not positive in %s", path);
                end
                bandwidth_hz = value;
                bandwidth_count++;
            end else if (key == "threshold" || key == "offset" || key == "gain") begin
                if (fields != 3 || !is_index(index) || !is_real(number)) begin
                    $fatal(1, "gunsol_model: bad line in %s: %s", path, line);
                end
                k = index.atoi();
                value = number.atoreal();
                if (key == "threshold") begin
                    threshold[k] = value;
                    threshold_count[k]++;
                end else if (key == "offset") begin
                    offset[k] = value;
                    offset_count[k]++;
                end else begin
                    if (value <= 0.0) begin
                        $fatal(1, "gunsol_model: gain %0d is not positive in %s", k, path);
                    end
                    gain[k] = value;
                    gain_count[k]++;
                end
            end else begin
                $fatal(1, "gunsol_model: unknown line in %s: %s", path, line);
            end
        end
        $fclose(handle);

        if (bandwidth_count != 1) begin
            $fatal(1, "gunsol_model: %s gives bandwidth_hz %0d times, not once", path, bandwidth_count);
        end
        for (k = 1; k <= 15; k++) begin
            if (threshold_count[k] != 1 || offset_count[k] != 1 || gain_count[k] != 1) begin
                $fatal(1, "gunsol_model: %s must give threshold, offset and gain %0d once each", path, k);
            end
        end
    endtask

    // comparator number, 1 to 15
    function automatic bit is_index(string word);
        if (word.len() < 1 || word.len() > 2) begin
            return 0;
        end
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] < "0" || word[i] > "9") begin
                return 0;
            end
        end
        return word.atoi() >= 1 && word.atoi() <= 15;
    endfunction

    // decimal number with an optional sign, fraction and exponent
    function automatic bit is_real(string word);
        int i;
        int digits;
        i = 0;
        digits = 0;
        if (i < word.len() && (word[i] == "-" || word[i] == "+")) i++;
        while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0) begin
            return 0;
        end
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "-" || word[i] == "+")) i++;
            digits = 0;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
                i++;
                digits++;
            end
            if (digits == 0) begin
                return 0;
            end
        end
        return i == word.len();
    endfunction

    // Preamplifier pole. The input is held between its changes, so the output is advanced exactly
    // from the last change to now: y = x + (y - x) exp(-dt / tau).
    real filtered = 0.0;
    real held = 0.0;
    realtime last_change = 0.0;

    function automatic real settled(realtime now);
        real tau_ps;
        if (bandwidth_hz <= 0.0) begin
            return held;
        end
        tau_ps = 1.0e12 / (2.0 * 3.141592653589793 * bandwidth_hz);
        return held + (filtered - held) * $exp(-(now - last_change) / tau_ps);
    endfunction

    always @(vin) begin
        filtered = settled($realtime);
        held = vin;
        last_change = $realtime;
    end

    // Comparators, one decision a rising edge, held until the next
    logic [15:1] decision = '0;
    wire  [15:1] thermometer;
    assign thermometer = decision;

    always @(posedge clk) begin
        real preamp;
        if (!pd) begin
            for (int k = 1; k <= 15; k++) begin
                preamp = gain[k] * (settled($realtime) - threshold[k]);
                decision[k] <= preamp > offset[k];
            end
        end
    end

    gunsol_encoder encoder (
        .clk         (clk),
        .rst_n       (rst_n),
        .pd          (pd),
        .test_en     (test_en),
        .thermometer (thermometer),
        .code        (code),
        .test_sdo    (test_sdo)
    );

endmodule
