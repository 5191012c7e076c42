// =============================================================================
// sar_ctrl.sv            conversion and offset calibration register
// =============================================================================

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       smp,
    output logic       cal,
    output logic       topreset,
    output logic       cmp_en,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [5:0] trim,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done
);

    localparam logic [9:0] MID_CODE    = 10'd512;
    localparam logic [5:0] MID_TRIM    = 6'd32;
    localparam logic [4:0] FIRST_VOTE  = 5'd3;
    localparam logic [4:0] LAST_VOTE   = 5'd20;
    localparam logic [4:0] OUTPUT_STEP = 5'd11;
    localparam logic [4:0] LAST_STEP   = 5'd12;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    // count is the period number in calibration and the step in a conversion
    logic [4:0] count;
    logic [1:0] ones;
    logic [9:0] code;

    // The P array takes the complement of the trial code only in conversion,
    // so dp is decoded from code and cal instead of being registered. Only one
    // input of each gate moves at an edge, so the outputs are free of glitches.
    assign dn       = code;
    assign dp       = cal ? code : ~code;
    assign cal_done = ~cal;

    // -------------------------------------------------------------------------
    // Next trim and trial codes
    // -------------------------------------------------------------------------

    logic       last_vote;
    logic       majority;
    logic [5:0] trim_next;
    logic [9:0] code_next;
    logic [3:0] code_bit;

    assign last_vote = (count >= FIRST_VOTE + 5'd2) && ((count - FIRST_VOTE) % 5'd3 == 5'd2);
    assign majority  = (ones + {1'b0, dec}) >= 2'd2;
    assign code_bit  = 4'd11 - count[3:0];

    // bit k is decided by the votes ending at count 20 - 3k, and a high
    // majority clears it because trim code acts as a positive input
    always_comb begin
        trim_next = trim;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (count == 5'(20 - 3 * bit_index))
                trim_next[bit_index] = !majority;
            if (bit_index < 5 && count == 5'(17 - 3 * bit_index))
                trim_next[bit_index] = 1'b1;
        end
    end

    // decided bit from dec, next bit raised as the trial
    always_comb begin
        code_next = code;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if (code_bit == 4'(bit_index))
                code_next[bit_index] = dec;
            if (code_bit == 4'(bit_index + 1))
                code_next[bit_index] = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= 5'd0;
            ones     <= 2'd0;
            code     <= 10'd0;
            smp      <= 1'b0;
            cal      <= 1'b1;
            topreset <= 1'b1;
            cmp_en   <= 1'b1;
            trim     <= MID_TRIM;
            data     <= 10'd0;
            valid    <= 1'b0;
        end else begin
            valid <= 1'b0;
            count <= count + 5'd1;

            if (cal) begin
                case (count)

                    // top plates stay at vss, bottom plates low
                    5'd0: begin
                        topreset <= 1'b1;
                        cmp_en   <= 1'b0;
                    end

                    // MSB capacitors of both arrays lift the plates to vref/2
                    5'd1: begin
                        topreset <= 1'b0;
                        code     <= MID_CODE;
                    end

                    5'd2: cmp_en <= 1'b1;

                    // three votes a trim bit, MSB first
                    default: begin
                        trim <= trim_next;
                        ones <= last_vote ? 2'd0 : ones + {1'b0, dec};
                        if (count == LAST_VOTE) begin
                            count  <= 5'd0;
                            cal    <= 1'b0;
                            cmp_en <= 1'b0;
                            smp    <= 1'b1;
                        end
                    end
                endcase
            end else begin
                case (count)

                    // steps 0 and 1 sample, 2 to 11 compare, 12 outputs
                    5'd0: smp <= 1'b1;

                    5'd1: begin
                        smp    <= 1'b0;
                        cmp_en <= 1'b1;
                    end

                    OUTPUT_STEP: begin
                        data   <= code_next;
                        valid  <= 1'b1;
                        cmp_en <= 1'b0;
                        code   <= MID_CODE;
                    end

                    LAST_STEP: begin
                        smp   <= 1'b1;
                        count <= 5'd0;
                    end

                    default: code <= code_next;
                endcase
            end
        end
    end

endmodule
