// =============================================================================
// sar_adc_model.sv       real-number model of the converter around sar_ctrl
// =============================================================================

`timescale 1ns / 1ps

// The parameter file holds one "name value" pair a line, in SI units and in
// the order of parameter_name() below, written from the block runs at one
// corner and sample (sarmeas/model.py). A name out of place, a short file or
// an unreadable value stops the run, so a half-written file never passes.
module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done,
    output logic [5:0] trim
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  BITS      = 10;

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------

    real vref;                       // reference, V
    real temp_c;                     // die temperature, C
    real cap_p [BITS];               // P array groups, F
    real cap_n [BITS];               // N array groups, F
    real ctop_p, ctop_n;             // whole top-plate capacitance, F
    real leak_low_v, leak_low_a;     // held plate current at a low level,
    real leak_mid_v, leak_mid_a;     // near the common mode
    real leak_high_v, leak_high_a;   // and at a high level, A into the plate
    real trip_0, trip_32, trip_63;   // comparator trip points at three codes, V
    real noise_v;                    // comparator input noise, V rms
    real thermal_noise;              // 1 draws kT/C and comparator noise, 0 not
    longint unsigned seed;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic       dec;
    logic       smp, cal, topreset, cmp_en;
    logic [9:0] dp, dn;

    sar_ctrl controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .dec      (dec),
        .smp      (smp),
        .cal      (cal),
        .topreset (topreset),
        .cmp_en   (cmp_en),
        .dp       (dp),
        .dn       (dn),
        .trim     (trim),
        .data     (data),
        .valid    (valid),
        .cal_done (cal_done)
    );

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    localparam int PARAMETERS = 35;

    function automatic logic [127:0] parameter_name(input int index);
        case (index)
            0:       return "vref";
            1:       return "temp_c";
            22:      return "ctop_p";
            23:      return "ctop_n";
            24:      return "leak_low_v";
            25:      return "leak_low_a";
            26:      return "leak_mid_v";
            27:      return "leak_mid_a";
            28:      return "leak_high_v";
            29:      return "leak_high_a";
            30:      return "trip_0";
            31:      return "trip_32";
            32:      return "trip_63";
            33:      return "noise_v";
            34:      return "thermal_noise";
            default: return index < 12 ? 128'({"cp", 8'd48 + 8'(index - 2)})
                                     : 128'({"cn", 8'd48 + 8'(index - 12)});
        endcase
    endfunction

    function automatic void set_parameter(input int index, input real value);
        case (index)
            0:  vref          = value;
            1:  temp_c        = value;
            22: ctop_p        = value;
            23: ctop_n        = value;
            24: leak_low_v    = value;
            25: leak_low_a    = value;
            26: leak_mid_v    = value;
            27: leak_mid_a    = value;
            28: leak_high_v   = value;
            29: leak_high_a   = value;
            30: trip_0        = value;
            31: trip_32       = value;
            32: trip_63       = value;
            33: noise_v       = value;
            34: thermal_noise = value;
            default:
                if (index < 12)
                    cap_p[index - 2] = value;
                else
                    cap_n[index - 12] = value;
        endcase
    endfunction

    initial begin
        logic [127:0] name;
        logic [8*256-1:0] path;
        real          value;
        int           file, seed_value;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE given");
        if (!$value$plusargs("seed=%d", seed_value))
            $fatal(1, "model: no +seed=N given");
        seed = 64'h9E37_79B9_7F4A_7C15 ^ longint'(seed_value);

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %0s", path);
        for (int index = 0; index < PARAMETERS; index++) begin
            name = '0;
            if ($fscanf(file, "%s %e\n", name, value) != 2 || name != parameter_name(index))
                $fatal(1, "model: parameter %0d of %0s is not %0s", index, path,
                       parameter_name(index));
            set_parameter(index, value);
        end
        $fclose(file);

        if (ctop_p <= 0.0 || ctop_n <= 0.0 || vref <= 0.0
            || leak_mid_v <= leak_low_v || leak_high_v <= leak_mid_v)
            $fatal(1, "model: ctop, vref or leakage levels out of range");
    end

    // -------------------------------------------------------------------------
    // Random numbers
    // -------------------------------------------------------------------------
    // xorshift64* and Box-Muller, so that Icarus and Verilator draw the same
    // sequence from the same seed.

    function automatic real uniform();
        longint unsigned mixed;
        seed  = seed ^ (seed >> 12);
        seed  = seed ^ (seed << 25);
        seed  = seed ^ (seed >> 27);
        mixed = seed * 64'h2545_F491_4F6C_DD1D;
        return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * 3.141592653589793 * uniform();
        return radius * $cos(angle);
    endfunction

    // -------------------------------------------------------------------------
    // Top plates
    // -------------------------------------------------------------------------
    // A floating plate keeps its charge, so its voltage moves by
    // vref * C_k / C_top for every bottom plate k that switches, while the
    // sampled input is not scaled. The cal switch joins the two plates into
    // one node of C_top,p + C_top,n.

    real vtopp, vtopn;
    real held_p, held_n;             // plate voltages when last released
    logic [9:0] released_dp, released_dn;
    realtime last_leak;

    function automatic real dac_shift(input bit n_side, input logic [9:0] now,
                                      input logic [9:0] previous);
        real charge = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            charge += (n_side ? cap_n[bit_index] : cap_p[bit_index])
                      * (real'(now[bit_index]) - real'(previous[bit_index]));
        return vref * charge;
    endfunction

    // held plate current, straight lines through the three measured levels,
    // because the comparator's gate current rises steeply towards the top
    function automatic real leakage(input real plate);
        if (plate <= leak_mid_v)
            return leak_low_a + (leak_mid_a - leak_low_a) * (plate - leak_low_v)
                                / (leak_mid_v - leak_low_v);
        return leak_mid_a + (leak_high_a - leak_mid_a) * (plate - leak_mid_v)
                            / (leak_high_v - leak_mid_v);
    endfunction

    function automatic real ktc(input real capacitance);
        return thermal_noise * $sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance) * gaussian();
    endfunction

    // a plate released from sampling holds its input, one released from the
    // top reset holds vss, each with its own kT/C noise
    function automatic void release_plates(input bit from_input);
        held_p      = (from_input ? vinp : 0.0) + ktc(ctop_p);
        held_n      = (from_input ? vinn : 0.0) + ktc(ctop_n);
        released_dp = dp;
        released_dn = dn;
        last_leak   = $realtime;
    endfunction

    always @(negedge smp)
        if (!topreset) release_plates(1'b1);

    always @(negedge topreset)
        if (!smp) release_plates(1'b0);

    // plate voltages for the comparator, leakage integrated since the last look
    function automatic void settle_plates();
        real elapsed, joined;
        if (smp) begin
            vtopp = vinp;
            vtopn = vinn;
            return;
        end
        if (topreset) begin
            vtopp = 0.0;
            vtopn = 0.0;
            return;
        end

        elapsed   = ($realtime - last_leak) * 1e-9;
        last_leak = $realtime;
        held_p   += leakage(vtopp) * elapsed / ctop_p;
        held_n   += leakage(vtopn) * elapsed / ctop_n;

        vtopp = held_p + dac_shift(1'b0, dp, released_dp) / ctop_p;
        vtopn = held_n + dac_shift(1'b1, dn, released_dn) / ctop_n;

        if (cal) begin
            joined = (ctop_p * vtopp + ctop_n * vtopn) / (ctop_p + ctop_n);
            vtopp  = joined;
            vtopn  = joined;
        end
    endfunction

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // It decides in the low half of the clock while cmp_en is high, and its
    // output latch holds the decision until the next one. dec is 1 when the
    // plate difference lies above the trip point of the present trim code.
    // The trip point is a straight line between the measured codes 0, 32, 63.

    function automatic real trip_point(input logic [5:0] code);
        if (code <= 6'd32)
            return trip_0 + (trip_32 - trip_0) * real'(code) / 32.0;
        return trip_32 + (trip_63 - trip_32) * real'(code - 6'd32) / 31.0;
    endfunction

    real difference;

    initial dec = 1'b1;

    always @(negedge clk) begin
        settle_plates();
        if (cmp_en && rst_n) begin
            difference = vtopp - vtopn + thermal_noise * noise_v * gaussian();
            dec        = difference > trip_point(trim);
        end
    end

endmodule
