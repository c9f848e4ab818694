// ------------------------------------------------------------------------------------------------
// kasel_trim_tb.sv  self-checking trim search around the model
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1fs

module kasel_trim_tb;

    // ============================================================================================
    // Parameter sets of the model
    // ============================================================================================
    // Each row holds the model's values at the row's own vdd and temp. The corner rows are typed
    // from kasel_osc_params.svh of `signoff sim signoff/kasel.toml model` at commit f9ab80c, one
    // row a corner: code 0 at 2.133-2.207 GHz and code 63 at 1.758-1.908 GHz, 3.8-8.0 MHz a code.
    // band_above and band_below move the tt row's C_FIX_F so that code 63 runs at 2.043 GHz and
    // code 0 at 1.919 GHz. code0_edge and code63_edge put code 0 at 1999.80 MHz and code 63 at
    // 2000.30 MHz, a fraction of a count from the target, so the gate phase decides between
    // saturation and the bracket.
    localparam int SETS = 8;

    int   set_failures   [SETS];
    int   set_searches   [SETS];
    int   set_cycles_max [SETS];
    logic set_finished   [SETS];

    `define KASEL_SET(i, name, vdd, temp, l, rl, c_coil, c_fix, c_harm, k_bank, c0, c1, c2, c3, c4, c5) \
        kasel_trim_set #(i, name, vdd, temp, l, rl, c_coil, c_fix, c_harm, k_bank, c0, c1, c2, c3, c4, c5) \
            set_``i (.failures(set_failures[i]), .searches(set_searches[i]), \
                     .cycles_max(set_cycles_max[i]), .finished(set_finished[i]));

    //        set name           vdd   temp  L_H          RL_OHM  C_COIL_F   C_FIX_F      C_HARM_F   K_BANK   C0_F        C1_F        C2_F        C3_F        C4_F         C5_F
    `KASEL_SET(0, "tt",          1.80,   27, 4.53633e-09, 6.0300, 53.83e-15, 1098.74e-15, 32.02e-15, -0.0837, 8.120e-15, 16.236e-15, 32.472e-15, 65.355e-15, 130.853e-15, 262.047e-15)
    `KASEL_SET(1, "slow_cold",   1.62,  -40, 4.53633e-09, 5.3978, 53.83e-15, 1109.97e-15, 54.28e-15, -0.0864, 9.796e-15, 19.589e-15, 39.177e-15, 78.765e-15, 157.682e-15, 315.696e-15)
    `KASEL_SET(2, "slow_hot",    1.62,  105, 4.53633e-09, 8.9837, 53.83e-15, 1115.31e-15, 22.45e-15, -0.0987, 9.736e-15, 19.469e-15, 38.937e-15, 78.280e-15, 156.705e-15, 313.721e-15)
    `KASEL_SET(3, "fast_hot",    1.98,  105, 4.53633e-09, 6.0627, 53.83e-15, 1062.56e-15, 19.31e-15, -0.0929, 6.593e-15, 13.183e-15, 26.365e-15, 53.142e-15, 106.413e-15, 213.175e-15)
    `KASEL_SET(4, "band_above",  1.80,   27, 4.53633e-09, 6.0300, 53.83e-15, 765.84e-15, 32.02e-15, -0.0837, 8.120e-15, 16.236e-15, 32.472e-15, 65.355e-15, 130.853e-15, 262.047e-15)
    `KASEL_SET(5, "band_below",  1.80,   27, 4.53633e-09, 6.0300, 53.83e-15, 1412.25e-15, 32.02e-15, -0.0837, 8.120e-15, 16.236e-15, 32.472e-15, 65.355e-15, 130.853e-15, 262.047e-15)
    `KASEL_SET(6, "code0_edge",  1.80,   27, 4.53633e-09, 6.0300, 53.83e-15, 1294.95e-15, 32.02e-15, -0.0837, 8.120e-15, 16.236e-15, 32.472e-15, 65.355e-15, 130.853e-15, 262.047e-15)
    `KASEL_SET(7, "code63_edge", 1.80,   27, 4.53633e-09, 6.0300, 53.83e-15, 822.32e-15, 32.02e-15, -0.0837, 8.120e-15, 16.236e-15, 32.472e-15, 65.355e-15, 130.853e-15, 262.047e-15)

    // ============================================================================================
    // Totals
    // ============================================================================================
    // Every lane's sequence ends well inside WATCHDOG reference cycles. A lane still running
    // then counts as one failure, so the failures line is always printed.
    localparam int WATCHDOG = 40000;

    logic clk_watch = 1'b0;
    always #25000 clk_watch = ~clk_watch;

    initial begin : totals
        int failures, searches, cycles_max, running;

        running = SETS;
        for (int cycle = 0; cycle < WATCHDOG && running > 0; cycle++) begin
            @(posedge clk_watch);
            running = 0;
            for (int s = 0; s < SETS; s++)
                if (set_finished[s] !== 1'b1)
                    running++;
        end

        failures   = 0;
        searches   = 0;
        cycles_max = 0;
        for (int s = 0; s < SETS; s++) begin
            if (set_finished[s] !== 1'b1) begin
                $display("FAIL set %0d: sequence not finished within %0d reference cycles", s, WATCHDOG);
                failures++;
            end
            failures += set_failures[s];
            searches += set_searches[s];
            if (set_cycles_max[s] > cycles_max)
                cycles_max = set_cycles_max[s];
        end

        $display("searches = %0d", searches);
        $display("search_cycles_max = %0d", cycles_max);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

// ================================================================================================
// One parameter set under several gate phases
// ================================================================================================
module kasel_trim_set #(
    parameter int    INDEX    = 0,
    parameter        NAME     = "",
    parameter real   VDD_V    = 1.80,
    parameter real   TEMP_C   = 27.0,
    parameter real   L_H      = 4.536e-9,
    parameter real   RL_OHM   = 6.6,
    parameter real   C_COIL_F = 53.8e-15,
    parameter real   C_FIX_F  = 700e-15,
    parameter real   C_HARM_F = 0.0,
    parameter real   K_BANK   = 0.0,
    parameter real   C0_F     = 10e-15,
    parameter real   C1_F     = 20e-15,
    parameter real   C2_F     = 40e-15,
    parameter real   C3_F     = 80e-15,
    parameter real   C4_F     = 160e-15,
    parameter real   C5_F     = 320e-15
) (
    output int   failures,
    output int   searches,
    output int   cycles_max,
    output logic finished
);
    localparam int LANES = 12;

    // Starting phases of div16 (the model's PHASE0), typed
    function automatic real phase_of(int lane);
        case (lane % 4)
            0:       return 0.00;
            1:       return 0.37;
            2:       return 0.81;
            default: return 1.46;
        endcase
    endfunction

    // Lanes 4 to 11 move the logic's target by up to 16 counts, four counts apart, about two
    // code steps in all. c then takes both parities, and each of c and c + 1 wins somewhere,
    // whatever the row's values.
    function automatic int target_of(int lane);
        case (lane)
            4:       return 3200 - 16;
            5:       return 3200 - 12;
            6:       return 3200 - 8;
            7:       return 3200 - 4;
            8:       return 3200 + 4;
            9:       return 3200 + 8;
            10:      return 3200 + 12;
            11:      return 3200 + 16;
            default: return 3200;
        endcase
    endfunction

    int   lane_failures   [LANES];
    int   lane_searches   [LANES];
    int   lane_cycles_max [LANES];
    logic lane_finished   [LANES];

    for (genvar p = 0; p < LANES; p++) begin : lane
        kasel_trim_lane #(
            .NAME     (NAME),
            .SEED     (1000 + 16 * INDEX + p),
            .TARGET   (target_of(p)),
            .PHASE0   (phase_of(p)),
            .VDD_V    (VDD_V),
            .TEMP_C   (TEMP_C),
            .L_H      (L_H),
            .RL_OHM   (RL_OHM),
            .C_COIL_F (C_COIL_F),
            .C_FIX_F  (C_FIX_F),
            .C_HARM_F (C_HARM_F),
            .K_BANK   (K_BANK),
            .C0_F     (C0_F),
            .C1_F     (C1_F),
            .C2_F     (C2_F),
            .C3_F     (C3_F),
            .C4_F     (C4_F),
            .C5_F     (C5_F)
        ) bench (
            .failures   (lane_failures[p]),
            .searches   (lane_searches[p]),
            .cycles_max (lane_cycles_max[p]),
            .finished   (lane_finished[p])
        );
    end

    always @* begin
        failures   = 0;
        searches   = 0;
        cycles_max = 0;
        finished   = 1'b1;
        for (int p = 0; p < LANES; p++) begin
            failures += lane_failures[p];
            searches += lane_searches[p];
            if (lane_cycles_max[p] > cycles_max)
                cycles_max = lane_cycles_max[p];
            if (lane_finished[p] !== 1'b1)
                finished = 1'b0;
        end
    end
endmodule

// ================================================================================================
// One trim logic, its oscillator and the checks
// ================================================================================================
module kasel_trim_lane #(
    parameter        NAME     = "",
    parameter int    SEED     = 1,
    parameter int    TARGET   = 3200,
    parameter real   PHASE0   = 0.0,
    parameter real   VDD_V    = 1.80,
    parameter real   TEMP_C   = 27.0,
    parameter real   L_H      = 4.536e-9,
    parameter real   RL_OHM   = 6.6,
    parameter real   C_COIL_F = 53.8e-15,
    parameter real   C_FIX_F  = 700e-15,
    parameter real   C_HARM_F = 0.0,
    parameter real   K_BANK   = 0.0,
    parameter real   C0_F     = 10e-15,
    parameter real   C1_F     = 20e-15,
    parameter real   C2_F     = 40e-15,
    parameter real   C3_F     = 80e-15,
    parameter real   C4_F     = 160e-15,
    parameter real   C5_F     = 320e-15
) (
    output int   failures,
    output int   searches,
    output int   cycles_max,
    output logic finished
);
    localparam real HZ_PER_COUNT   = 16.0 * 20.0e6 / 512.0;
    localparam real F_TARGET_HZ    = TARGET * HZ_PER_COUNT;
    localparam real QUANTISATION   = 2.0 * HZ_PER_COUNT;
    localparam int  MEASUREMENTS   = 7;

    // Six trials and code 0, each 2^6 settling and 2^9 gate cycles, 4 cycles for the
    // acknowledge's return and 4 for the start and the decision
    localparam int  BUDGET         = MEASUREMENTS * (64 + 512 + 4) + 4;
    localparam int  HOLD           = 64;

    // ============================================================================================
    // Trim logic and oscillator
    // ============================================================================================
    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    logic       div16;
    logic [5:0] code;
    logic       done;
    logic       out_of_range;
    real        f_hz;

    always #25000 clk_ref = ~clk_ref;

    kasel_trim #(.TARGET (TARGET)) dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (start),
        .div16        (div16),
        .code         (code),
        .done         (done),
        .out_of_range (out_of_range)
    );

    // The reference point is the row's own vdd and temp, so every temperature and supply
    // coefficient of the model drops out and the row's values apply as typed.
    kasel_osc #(
        .T_REF_C (TEMP_C), .VDD_REF_V (VDD_V),
        .L_H (L_H), .RL_OHM (RL_OHM), .C_COIL_F (C_COIL_F), .C_FIX_F (C_FIX_F),
        .C_HARM_F (C_HARM_F), .K_BANK (K_BANK),
        .C0_F (C0_F), .C1_F (C1_F), .C2_F (C2_F), .C3_F (C3_F), .C4_F (C4_F), .C5_F (C5_F),
        .PHASE0 (PHASE0)
    ) oscillator (
        .code (code), .vdd (VDD_V), .temp (TEMP_C), .f_hz (f_hz), .div16 (div16)
    );

    // A second model, stepped through every code for the frequency table
    logic [5:0] probe_code = 6'd0;
    real        probe_f_hz;
    logic       probe_div16;

    kasel_osc #(
        .T_REF_C (TEMP_C), .VDD_REF_V (VDD_V),
        .L_H (L_H), .RL_OHM (RL_OHM), .C_COIL_F (C_COIL_F), .C_FIX_F (C_FIX_F),
        .C_HARM_F (C_HARM_F), .K_BANK (K_BANK),
        .C0_F (C0_F), .C1_F (C1_F), .C2_F (C2_F), .C3_F (C3_F), .C4_F (C4_F), .C5_F (C5_F)
    ) probe (
        .code (probe_code), .vdd (VDD_V), .temp (TEMP_C), .f_hz (probe_f_hz), .div16 (probe_div16)
    );

    // ============================================================================================
    // Counts as the bench sees them
    // ============================================================================================
    // div16 rising edges while the logic's reference-domain gate is high: the number the
    // counter must hold, since its synchroniser delays both ends of the gate alike.
    int gate_edges;
    int measured_count [64];
    int measured_times [64];
    int measurements;

    always @(posedge dut.gate)
        gate_edges = 0;

    always @(posedge div16)
        if (dut.gate === 1'b1)
            gate_edges++;

    always @(negedge dut.gate)
        if (rst_n === 1'b1) begin
            measured_count[code] = gate_edges;
            measured_times[code]++;
            measurements++;
        end

    task automatic clear_measurements();
        for (int k = 0; k < 64; k++) begin
            measured_count[k] = -1;
            measured_times[k] = 0;
        end
        measurements = 0;
    endtask

    // ============================================================================================
    // Checks
    // ============================================================================================
    real f_table [64];
    int  seed;

    task automatic fail(input string what);
        $display("FAIL %s target %0d phase %0.2f: %s", NAME, TARGET, PHASE0, what);
        failures++;
    endtask

    // The tester's search on the counts the bench saw
    task automatic reference_search(output int ref_code, output int ref_out_of_range,
                                    output int missing);
        int c, n0, n1;
        int asked [64];

        for (int k = 0; k < 64; k++)
            asked[k] = 0;
        missing = 0;
        c = 0;
        for (int b = 5; b >= 0; b--) begin
            asked[c | (1 << b)] = 1;
            if (measured_count[c | (1 << b)] >= TARGET)
                c = c | (1 << b);
        end

        asked[c] = 1;
        n0 = measured_count[c];
        if (c == 63) begin
            ref_code = 63;
            ref_out_of_range = n0 > TARGET;
        end else if (c == 0 && n0 < TARGET) begin
            ref_code = 0;
            ref_out_of_range = 1;
        end else begin
            asked[c + 1] = 1;
            n1 = measured_count[c + 1];
            ref_code = ((n0 > TARGET ? n0 - TARGET : TARGET - n0) <
                        (n1 > TARGET ? n1 - TARGET : TARGET - n1)) ? c : c + 1;
            ref_out_of_range = 0;
        end

        for (int k = 0; k < 64; k++) begin
            if (asked[k] && measured_times[k] == 0) begin
                missing++;
                fail($sformatf("code %0d not measured, the tester's search needs its count", k));
            end
            if (!asked[k] && measured_times[k] > 0)
                fail($sformatf("code %0d measured, the tester's search never asks for it", k));
            if (measured_times[k] > 1)
                fail($sformatf("code %0d measured %0d times in one search", k, measured_times[k]));
        end
    endtask

    task automatic check_result(input int search, input int cycles);
        int  ref_code, ref_out_of_range, missing, nearest;
        real error_hz, nearest_hz;

        if (measurements > MEASUREMENTS)
            fail($sformatf("search %0d: %0d measurements, more than %0d", search, measurements,
                           MEASUREMENTS));

        // Counts against the model's frequency
        for (int k = 0; k < 64; k++)
            if (measured_times[k] > 0 &&
                (measured_count[k] - f_table[k] / HZ_PER_COUNT >= 1.0 ||
                 measured_count[k] - f_table[k] / HZ_PER_COUNT <= -1.0))
                fail($sformatf("search %0d: code %0d counted %0d for %0.3f MHz", search, k,
                               measured_count[k], f_table[k] * 1e-6));

        // Nearest code on frequency
        nearest = 0;
        for (int k = 1; k < 64; k++)
            if ((f_table[k] - F_TARGET_HZ) ** 2 < (f_table[nearest] - F_TARGET_HZ) ** 2)
                nearest = k;
        nearest_hz = f_table[nearest] - F_TARGET_HZ;
        nearest_hz = nearest_hz < 0.0 ? -nearest_hz : nearest_hz;
        error_hz = f_table[code] - F_TARGET_HZ;
        error_hz = error_hz < 0.0 ? -error_hz : error_hz;
        if (error_hz > nearest_hz + QUANTISATION)
            fail($sformatf("search %0d: code %0d is %0.3f MHz off, code %0d only %0.3f MHz",
                           search, code, error_hz * 1e-6, nearest, nearest_hz * 1e-6));

        // Saturation, where the band leaves no doubt
        if (f_table[63] > F_TARGET_HZ + QUANTISATION) begin
            if (out_of_range !== 1'b1 || code !== 6'd63)
                fail($sformatf("search %0d: band above target, code %0d out_of_range %b", search,
                               code, out_of_range));
        end else if (f_table[0] < F_TARGET_HZ - QUANTISATION) begin
            if (out_of_range !== 1'b1 || code !== 6'd0)
                fail($sformatf("search %0d: band below target, code %0d out_of_range %b", search,
                               code, out_of_range));
        end else if (f_table[63] < F_TARGET_HZ - QUANTISATION &&
                     f_table[0] > F_TARGET_HZ + QUANTISATION) begin
            if (out_of_range !== 1'b0)
                fail($sformatf("search %0d: target inside the band, out_of_range %b", search,
                               out_of_range));
        end

        // The tester's decision on the same counts
        reference_search(ref_code, ref_out_of_range, missing);
        if (missing == 0 && (code !== ref_code[5:0] || out_of_range !== ref_out_of_range[0]))
            fail($sformatf("search %0d: code %0d out_of_range %b, the tester's search gives code %0d out_of_range %0d",
                           search, code, out_of_range, ref_code, ref_out_of_range));

        $display("%s target %0d phase %0.2f search %0d: code %0d, out_of_range %b, %0.3f MHz, %0d measurements, %0d cycles",
                 NAME, TARGET, PHASE0, search, code, out_of_range, f_table[code] * 1e-6,
                 measurements, cycles);
    endtask

    task automatic check_reset_values(input string when);
        if (code !== 6'd0 || done !== 1'b0 || out_of_range !== 1'b0)
            fail($sformatf("%s: code %b done %b out_of_range %b, not the reset values", when, code,
                           done, out_of_range));
    endtask

    // ============================================================================================
    // Sequence
    // ============================================================================================
    // One start on clk_ref, then the search runs to done within BUDGET cycles. A second start
    // pulse, when asked for, falls inside the search and must be ignored.
    task automatic run_search(input int search, input int extra_start_at);
        int cycles;
        logic [5:0] held;

        clear_measurements();
        @(posedge clk_ref);
        start <= 1'b1;
        @(posedge clk_ref);
        start <= 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < BUDGET) begin
            @(posedge clk_ref);
            cycles++;
            if (cycles == extra_start_at)
                start <= 1'b1;
            else
                start <= 1'b0;
        end
        start <= 1'b0;
        searches++;

        if (done !== 1'b1) begin
            fail($sformatf("search %0d: done not risen within %0d cycles", search, BUDGET));
            return;
        end
        if (cycles > cycles_max)
            cycles_max = cycles;
        check_result(search, cycles);

        held = code;
        for (int k = 0; k < HOLD; k++) begin
            @(posedge clk_ref);
            if (done !== 1'b1 || code !== held) begin
                fail($sformatf("search %0d: done %b code %0d, %0d cycles after done", search,
                               done, code, k + 1));
                break;
            end
        end
    endtask

    initial begin : sequence_of_searches
        int reset_at, reset_cycles, offset_ps;

        failures   = 0;
        searches   = 0;
        cycles_max = 0;
        finished   = 1'b0;
        seed       = SEED;
        clear_measurements();

        // Frequency table
        for (int k = 0; k < 64; k++) begin
            probe_code = k[5:0];
            #1;
            f_table[k] = probe_f_hz;
        end

        // Reset and a first search with a start pulse inside it
        repeat (3) @(posedge clk_ref);
        #($urandom(seed) % 50000);
        rst_n = 1'b1;
        repeat (2 + $urandom(seed) % 200) @(posedge clk_ref);
        run_search(1, 700 + $urandom(seed) % 2300);

        // Second search, cut by a reset at a random point
        repeat (1 + $urandom(seed) % 200) @(posedge clk_ref);
        clear_measurements();
        @(posedge clk_ref);
        start <= 1'b1;
        @(posedge clk_ref);
        start <= 1'b0;
        reset_at     = 100 + $urandom(seed) % 3300;
        reset_cycles = 1 + $urandom(seed) % 4;
        offset_ps    = $urandom(seed) % 50000;
        repeat (reset_at) @(posedge clk_ref);
        #(offset_ps);
        rst_n = 1'b0;
        #1;
        check_reset_values("reset asserted");
        for (int k = 0; k < reset_cycles; k++) begin
            @(posedge clk_ref);
            check_reset_values("reset held");
        end
        #(offset_ps);
        rst_n = 1'b1;
        for (int k = 0; k < 8; k++) begin
            @(posedge clk_ref);
            check_reset_values("after reset");
        end

        // Third search after the reset
        run_search(3, 0);

        finished = 1'b1;
    end
endmodule
