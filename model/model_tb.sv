// =============================================================================
// model_tb.sv            converts a list of inputs on the model
// =============================================================================

`timescale 1ns / 1ps

// +inputs=FILE holds one differential input a line, in volts, around a 0.5 V
// common mode; +codes=FILE receives one output code a line.
module model_tb;

    localparam real PERIOD       = 384.6;
    localparam real COMMON_MODE  = 0.5;
    localparam int  MAX_INPUTS   = 1 << 20;
    localparam int  CAL_PERIODS  = 40;
    localparam int  CONV_PERIODS = 13;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = COMMON_MODE;
    real        vinn = COMMON_MODE;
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
    // Inputs
    // -------------------------------------------------------------------------

    real inputs [];
    int  input_count;
    int  codes_file;

    task automatic apply(input int index);
        vinp = COMMON_MODE + inputs[index] / 2.0;
        vinn = COMMON_MODE - inputs[index] / 2.0;
    endtask

    initial begin
        string path, codes_path;
        int    file;
        real   level;

        if (!$value$plusargs("inputs=%s", path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb needs +inputs=FILE and +codes=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        inputs = new[MAX_INPUTS];
        input_count = 0;
        while (input_count < MAX_INPUTS && $fscanf(file, "%e\n", level) == 1) begin
            inputs[input_count] = level;
            input_count++;
        end
        if (!$feof(file) || input_count == 0)
            $fatal(1, "%s: unreadable line after %0d inputs", path, input_count);
        $fclose(file);
        codes_file = $fopen(codes_path, "w");
        apply(0);
    end

    // -------------------------------------------------------------------------
    // Reset, calibration and conversions
    // -------------------------------------------------------------------------
    // The next input is applied while valid is high, well before the next
    // sample ends, and its code is written when valid falls.

    int converted = 0;

    initial begin
        #(2.25 * PERIOD) rst_n = 1'b1;
        repeat (CAL_PERIODS) @(posedge clk);
        if (!cal_done)
            $fatal(1, "cal_done did not rise within %0d periods", CAL_PERIODS);
    end

    always @(posedge cal_done) begin
        $display("trim_code = %0d", trim);
        $display("cal_done_ns = %.1f", $realtime);
    end

    always @(negedge clk) begin
        if (valid && cal_done) begin
            $fdisplay(codes_file, "%0d", data);
            converted++;
            if (converted == input_count) begin
                $fclose(codes_file);
                $display("conversions = %0d", converted);
                $finish;
            end
            apply(converted);
        end
    end

    // a stalled controller ends the run by count, not by time
    int previous;

    initial begin
        #(PERIOD * (CAL_PERIODS + CONV_PERIODS * 2));
        forever begin
            previous = converted;
            #(PERIOD * CONV_PERIODS * 2);
            if (converted == previous)
                $fatal(1, "no conversion in %0d periods", 2 * CONV_PERIODS);
        end
    end

endmodule
