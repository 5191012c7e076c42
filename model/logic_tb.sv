// =============================================================================
// logic_tb.sv            self-checking bench of sar_ctrl on the model
// =============================================================================

`timescale 1ns / 1ps

// The parameter file must describe an ideal converter (ideal_params in
// sarmeas/model.py), because every expected code is that of an ideal one.
// A +votes run takes one with comparator noise instead. It only calibrates,
// and checks each trim bit against its own three votes.
module logic_tb;

    localparam real PERIOD        = 384.6;
    localparam real COMMON_MODE   = 0.5;
    localparam real EDGE_OFFSET   = 1.0e-6;
    localparam int  CODES         = 1024;
    localparam int  TRIM_BITS     = 6;
    localparam int  CAL_PERIODS   = 20;
    localparam int  CONV_PERIODS  = 13;
    localparam int  FIRST_VALID   = 12;
    localparam int  RANDOM_INPUTS = 300;
    localparam int  RESET_INPUTS  = 40;
    localparam int  WAIT_LIMIT    = 64;
    localparam int  VOTE_PERIOD   = 4;
    localparam int  CALIBRATIONS  = 24;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp  = COMMON_MODE;
    real        vinn  = COMMON_MODE;
    logic [9:0] data;
    logic       valid, cal_done;
    logic [5:0] trim;

    sar_adc_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .vinp     (vinp),
        .vinn     (vinn),
        .data     (data),
        .valid    (valid),
        .cal_done (cal_done),
        .trim     (trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    string case_name;
    int    checks   = 0;
    int    failures = 0;

    function automatic void check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %0s: %0s", case_name, what);
        end
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Expected behaviour of an ideal converter
    // -------------------------------------------------------------------------

    real vref;
    real trim_step;
    real offset;

    // straight lines between the trip points measured at codes 0, 32 and 63
    function automatic real trip_point(input int code);
        if (code <= 32)
            return dut.trip_0 + (dut.trip_32 - dut.trip_0) * real'(code) / 32.0;
        return dut.trip_32 + (dut.trip_63 - dut.trip_32) * real'(code - 32) / 31.0;
    endfunction

    // The joined plates give a zero difference, so dec is 1 exactly when the
    // trip point lies below zero, and in calibration dec = 1 clears the trial bit.
    function automatic int search_trim();
        int code = 0;
        for (int bit_index = TRIM_BITS - 1; bit_index >= 0; bit_index--) begin
            code |= 1 << bit_index;
            if (trip_point(code) < 0.0)
                code &= ~(1 << bit_index);
        end
        return code;
    endfunction

    function automatic int ideal_code(input real level);
        real position = real'(CODES / 2) * (1.0 + level / vref);
        if (position < 0.0)
            return 0;
        if (position >= real'(CODES - 1))
            return CODES - 1;
        return int'($floor(position));
    endfunction

    // binary groups, no top-plate parasitic and no leakage
    function automatic bit ideal_arrays();
        real unit = dut.cap_p[0];
        bit  ideal = dut.leak_low_a == 0.0 && dut.leak_mid_a == 0.0 && dut.leak_high_a == 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            ideal &= magnitude(dut.cap_p[bit_index] / (unit * 2.0 ** bit_index) - 1.0) < 1e-8;
            ideal &= magnitude(dut.cap_n[bit_index] / (unit * 2.0 ** bit_index) - 1.0) < 1e-8;
        end
        ideal &= magnitude(dut.ctop_p / (unit * CODES) - 1.0) < 1e-8;
        ideal &= magnitude(dut.ctop_n / (unit * CODES) - 1.0) < 1e-8;
        return ideal;
    endfunction

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------

    int unsigned random_state = 32'h2545_F491;

    // xorshift32, in [0, 1)
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return real'(random_state) / 4294967296.0;
    endfunction

    task automatic apply(input real level);
        vinp = COMMON_MODE + level / 2.0;
        vinn = COMMON_MODE - level / 2.0;
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    int      valid_in_calibration = 0;
    int      cal_done_drops       = 0;
    realtime cal_done_at          = 0.0;

    always @(negedge clk)
        if (valid && !cal_done) valid_in_calibration++;

    always @(posedge cal_done) cal_done_at = $realtime;

    always @(negedge cal_done)
        if (rst_n) cal_done_drops++;

    // -------------------------------------------------------------------------
    // Trim votes
    // -------------------------------------------------------------------------
    // dec is read at the rising edges where the controller takes it, and only
    // after a falling edge at which the comparator was enabled, so every vote
    // is a fresh decision. Periods 4 to 21 after rst_n rises carry the votes,
    // three a bit and MSB first. The expected bit is the majority of its
    // votes, and a high majority clears it. Each trial code is built from the
    // bits that the controller has decided, so one wrong bit fails once.

    bit       vote_case = 1'b0;
    bit       compared  = 1'b0;
    int       cal_period;
    int       decided_trim;
    int       trial;
    bit       trial_held;
    bit [2:0] votes;
    int       decided_bit   = -1;
    bit       decided_value;
    int       bits_checked;
    int       split_bits    = 0;
    int       lone_ones     = 0;
    int       lone_zeros    = 0;
    int       calibration_splits;
    int       outvoted [3]  = '{0, 0, 0};

    task automatic take_vote(input int index);
        int bit_index = TRIM_BITS - 1 - index / 3;
        int vote      = index % 3;
        int ones;

        check(compared, $sformatf("vote %0d of trim bit %0d: comparator not enabled", vote,
                                  bit_index));
        if (vote == 0) begin
            trial      = decided_trim | (1 << bit_index);
            trial_held = 1'b1;
        end
        trial_held &= int'(trim) == trial;
        votes[vote] = dut.dec;
        if (vote < 2)
            return;

        check(trial_held, $sformatf("trim bit %0d: votes not all taken at trial code %0d", bit_index,
                                    trial));
        ones          = $countones(votes);
        decided_bit   = bit_index;
        decided_value = ones < 2;
        if (ones == 1 || ones == 2) begin
            split_bits++;
            calibration_splits++;
            if (ones == 1)
                lone_ones++;
            else
                lone_zeros++;
            for (int position = 0; position < 3; position++)
                if (votes[position] != (ones == 2))
                    outvoted[position]++;
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_period         = 0;
            decided_trim       = 0;
            decided_bit        = -1;
            bits_checked       = 0;
            calibration_splits = 0;
        end else if (vote_case && !cal_done) begin
            cal_period++;
            if (cal_period >= VOTE_PERIOD && cal_period < VOTE_PERIOD + 3 * TRIM_BITS)
                take_vote(cal_period - VOTE_PERIOD);
        end
    end

    // the controller writes a decided bit at the edge of its last vote
    always @(negedge clk) begin
        compared = dut.cmp_en && rst_n;
        if (decided_bit >= 0) begin
            check(trim[decided_bit] == decided_value,
                  $sformatf("trim bit %0d is %0d after votes %b, not %0d", decided_bit,
                            trim[decided_bit], votes, decided_value));
            decided_trim |= int'(trim[decided_bit]) << decided_bit;
            bits_checked++;
            decided_bit = -1;
        end
    end

    // -------------------------------------------------------------------------
    // Calibration
    // -------------------------------------------------------------------------
    // rst_n rises a quarter period after a falling edge, away from both edges,
    // and the task returns at the falling edge that first sees cal_done high.

    task automatic calibrate(input string stage);
        realtime first_edge;
        real     periods, residual;
        int      waited;

        @(negedge clk);
        #(PERIOD / 4);
        valid_in_calibration = 0;
        rst_n = 1'b1;
        @(posedge clk);
        first_edge = $realtime;
        for (waited = 0; !cal_done && waited < WAIT_LIMIT; waited++)
            @(negedge clk);

        check(cal_done, $sformatf("%0s: cal_done did not rise within %0d periods", stage, WAIT_LIMIT));
        if (!cal_done)
            return;

        periods  = (cal_done_at - first_edge) / PERIOD;
        residual = trip_point(int'(trim));
        check(magnitude(periods - CAL_PERIODS) < 1e-3,
              $sformatf("%0s: cal_done rose %.2f periods after the first clock edge, not %0d",
                        stage, periods, CAL_PERIODS));
        check(valid_in_calibration == 0,
              $sformatf("%0s: valid was high in %0d periods of calibration", stage,
                        valid_in_calibration));

        // The last bit is checked at this same falling edge, in a race with
        // this task, so its count is read one period later.
        if (vote_case) begin
            @(negedge clk);
            check(bits_checked == TRIM_BITS,
                  $sformatf("%0s: %0d trim bits checked against their votes, not %0d", stage,
                            bits_checked, TRIM_BITS));
            $display("%0s %0s: cal_done %.2f periods after the first clock edge, trim code %0d, %0d split bits",
                     case_name, stage, periods, trim, calibration_splits);
            return;
        end

        check(int'(trim) == search_trim(),
              $sformatf("%0s: trim code %0d, not %0d", stage, trim, search_trim()));
        check(magnitude(residual) <= trim_step,
              $sformatf("%0s: trim code %0d leaves a trip point of %.3f mV, beyond one step of %.3f mV",
                        stage, trim, residual * 1e3, trim_step * 1e3));
        $display("%0s %0s: cal_done %.2f periods after the first clock edge, trim code %0d, residual %.3f mV",
                 case_name, stage, periods, trim, residual * 1e3);
    endtask

    // -------------------------------------------------------------------------
    // Conversions
    // -------------------------------------------------------------------------
    // Each input is applied at the falling edge that reads the previous code,
    // which is more than two periods before its sample ends. first_wait is the
    // count of periods expected before the first valid.

    task automatic wait_valid(output int periods);
        periods = 0;
        do begin
            @(negedge clk);
            periods++;
        end while (!valid && periods < WAIT_LIMIT);
    endtask

    task automatic convert(input string stage, input real levels[$], input int codes[$],
                           input int first_wait);
        int    periods;
        int    off_cadence = 0;
        string first_off;

        for (int index = 0; index < levels.size(); index++) begin
            apply(levels[index]);
            wait_valid(periods);
            if (!valid) begin
                check(1'b0, $sformatf("%0s: no valid within %0d periods at conversion %0d",
                                      stage, WAIT_LIMIT, index));
                return;
            end
            if (periods != (index == 0 ? first_wait : CONV_PERIODS)) begin
                if (off_cadence == 0)
                    first_off = $sformatf("conversion %0d after %0d periods", index, periods);
                off_cadence++;
            end
            check(int'(data) == codes[index],
                  $sformatf("%0s: %.7f V gave code %0d, not %0d", stage, levels[index], data,
                            codes[index]));
        end
        check(off_cadence == 0,
              $sformatf("%0s: %0d valid pulses off the %0d-period cadence, first %0s", stage,
                        off_cadence, CONV_PERIODS, first_off));
    endtask

    // inputs across the range, codes shifted by the residual of the right trim code
    task automatic convert_random(input string stage, input int count, input int first_wait);
        real levels[$];
        int  codes[$];
        for (int index = 0; index < count; index++) begin
            levels.push_back(vref * (2.0 * uniform() - 1.0));
            codes.push_back(ideal_code(levels[index] - offset));
        end
        convert(stage, levels, codes, first_wait);
    endtask

    task automatic convert_boundaries();
        real levels[$];
        int  codes[$];
        real boundary;
        for (int code = 1; code < CODES; code++) begin
            boundary = vref * (real'(code) / real'(CODES / 2) - 1.0) + offset;
            levels.push_back(boundary - EDGE_OFFSET);
            codes.push_back(code - 1);
            levels.push_back(boundary + EDGE_OFFSET);
            codes.push_back(code);
        end
        convert("code boundaries", levels, codes, CONV_PERIODS);
    endtask

    task automatic convert_over_range();
        real levels[$] = '{-2.0, -1.2, -1.001, 1.001, 1.2, 2.0};
        int  codes[$];
        foreach (levels[index]) begin
            levels[index] *= vref;
            codes.push_back(levels[index] < 0.0 ? 0 : CODES - 1);
        end
        convert("over-range", levels, codes, CONV_PERIODS);
    endtask

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------
    // Both start at the falling edge that read a code. The next conversion
    // compares from 3 to 12 periods later, so 7 periods fall into its search.

    task automatic pull_reset(input string stage);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(!cal_done && !valid,
              $sformatf("%0s: cal_done %0d and valid %0d one ns after rst_n fell", stage,
                        cal_done, valid));
        #(1.5 * PERIOD);
    endtask

    task automatic reset_in_conversion();
        apply(0.3 * vref);
        repeat (7) @(negedge clk);
        pull_reset("reset in mid-conversion");
        calibrate("after a reset in mid-conversion");
        convert_random("conversions after a reset in mid-conversion", RESET_INPUTS, FIRST_VALID);
    endtask

    task automatic reset_in_calibration();
        pull_reset("reset while valid is high");
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        repeat (11) @(negedge clk);
        check(!cal_done, "reset in mid-calibration: cal_done rose within 11 periods");
        pull_reset("reset in mid-calibration");
        calibrate("after a reset in mid-calibration");
        convert_random("conversions after a reset in mid-calibration", RESET_INPUTS, FIRST_VALID);
    endtask

    // -------------------------------------------------------------------------
    // Vote case
    // -------------------------------------------------------------------------
    // Conversions are left out, because their expected codes hold only without
    // noise. A case passes only if its votes split in every way that a wrong
    // rule would show: a lone one, a lone zero and each vote outvoted.

    task automatic calibrate_noisy();
        for (int index = 0; index < CALIBRATIONS; index++) begin
            if (index > 0)
                pull_reset($sformatf("reset before calibration %0d", index));
            calibrate($sformatf("calibration %0d", index));
        end

        check(split_bits > 0, "no trim bit had split votes");
        check(lone_ones > 0 && lone_zeros > 0,
              $sformatf("split votes held %0d lone ones and %0d lone zeros, not both", lone_ones,
                        lone_zeros));
        check(outvoted[0] > 0 && outvoted[1] > 0 && outvoted[2] > 0,
              $sformatf("first, second and third votes outvoted %0d, %0d and %0d times",
                        outvoted[0], outvoted[1], outvoted[2]));
        $display("%0s: %0d trim bits, %0d with split votes (%0d lone ones, %0d lone zeros, outvoted %0d %0d %0d)",
                 case_name, CALIBRATIONS * TRIM_BITS, split_bits, lone_ones, lone_zeros,
                 outvoted[0], outvoted[1], outvoted[2]);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic_tb: no +case=NAME given");

        vote_case = $test$plusargs("votes");

        // the model reads its parameter file at time 0
        #1;
        if (!ideal_arrays())
            $fatal(1, "logic_tb: %0s does not describe an ideal converter", case_name);
        if (vote_case && (dut.thermal_noise != 1.0 || dut.noise_v <= 0.0))
            $fatal(1, "logic_tb: %0s has no comparator noise for its votes", case_name);
        if (!vote_case && dut.thermal_noise != 0.0)
            $fatal(1, "logic_tb: %0s has noise, which only a +votes run allows", case_name);
        vref      = dut.vref;
        trim_step = magnitude(dut.trip_0 - dut.trip_32) / 32.0;
        if (magnitude(dut.trip_32 - dut.trip_63) / 31.0 > trim_step)
            trim_step = magnitude(dut.trip_32 - dut.trip_63) / 31.0;
        offset = trip_point(search_trim());

        #(2.0 * PERIOD);
        if (vote_case)
            calibrate_noisy();
        else begin
            calibrate("start-up");
            convert_random("random inputs", RANDOM_INPUTS, FIRST_VALID);
            convert_boundaries();
            convert_over_range();
            reset_in_conversion();
            reset_in_calibration();
        end
        check(cal_done_drops == 0,
              $sformatf("cal_done fell %0d times while rst_n was high", cal_done_drops));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
