// =============================================================================
// sar_ctrl_reset_tb.sv   unknown outputs of sar_ctrl around reset
// =============================================================================

`timescale 1ns / 10ps

module sar_ctrl_reset_tb;

    localparam real PERIOD        = 385.0;
    localparam real DECISION      = 7.0;
    localparam int  OUTPUT_BITS   = 46;
    localparam int  FIRST_PERIODS = 53;
    localparam int  LAST_PERIODS  = 51;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic       smp;
    logic       cal;
    logic       topreset;
    logic       cmp_en;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [5:0] trim;
    logic [9:0] data;
    logic       valid;
    logic       cal_done;

    sar_ctrl controller (.*);

    // -------------------------------------------------------------------------
    // Output names
    // -------------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] outputs;

    assign outputs = {smp, cal, topreset, cmp_en, dp, dn, trim, data, valid, cal_done};

    function automatic string bit_name(int index);
        if (index == 45) return "smp";
        if (index == 44) return "cal";
        if (index == 43) return "topreset";
        if (index == 42) return "cmp_en";
        if (index >= 32) return $sformatf("dp[%0d]", index - 32);
        if (index >= 22) return $sformatf("dn[%0d]", index - 22);
        if (index >= 16) return $sformatf("trim[%0d]", index - 16);
        if (index >= 6)  return $sformatf("data[%0d]", index - 6);
        if (index == 1)  return "valid";
        return "cal_done";
    endfunction

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // The comparator decides while clk is low and cmp_en is high, and its SR
    // latch holds the last decision otherwise. The latch powers up unknown, and
    // a decision with topreset high compares two plates held at vss, so both
    // give X. Other decisions come from a fixed LFSR.

    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            #(DECISION) dec = topreset === 1'b0 ? lfsr[0] : 1'bx;
        end else if (cmp_en !== 1'b0) begin
            dec = 1'bx;
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    bit checking     = 0;
    int checks       = 0;
    int unknown      = 0;
    int calibrations = 0;
    int conversions  = 0;

    logic last_cal_done = 1'b0;
    logic last_valid    = 1'b0;

    task automatic check_outputs();
        string names = "";
        checks++;
        for (int index = OUTPUT_BITS - 1; index >= 0; index--) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown++;
                names = {names, " ", bit_name(index)};
            end
        end
        if (names != "")
            $display("unknown at %0.1f ns:%s", $realtime, names);
        if (last_cal_done === 1'b0 && cal_done === 1'b1)
            calibrations++;
        if (last_valid === 1'b0 && valid === 1'b1)
            conversions++;
        last_cal_done = cal_done;
        last_valid    = valid;
    endtask

    always @(clk or rst_n) begin
        if (checking) begin
            #1 check_outputs();
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    initial begin
        clk = 1'bx;
        #150 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        rst_n = 1'bx;
        dec   = 1'bx;

        // power-up, then reset over three clock edges
        #100 rst_n = 1'b0;
        checking = 1;
        repeat (3) @(posedge clk);

        // release between edges, then calibration and two conversions
        #137 rst_n = 1'b1;
        repeat (FIRST_PERIODS) @(posedge clk);

        // pulse over one edge in the third conversion's comparisons
        #100 rst_n = 1'b0;
        @(posedge clk);
        #60 rst_n = 1'b1;
        repeat (LAST_PERIODS) @(posedge clk);
        #10;

        $display("checks = %0d", checks);
        $display("calibrations = %0d", calibrations);
        $display("conversions = %0d", conversions);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
