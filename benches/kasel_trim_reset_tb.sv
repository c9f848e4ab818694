// ------------------------------------------------------------------------------------------------
// kasel_trim_reset_tb.sv  unknown outputs of the trim logic after reset
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1fs

module kasel_trim_reset_tb;
    // Six trials and code 0, each 2^6 settling and 2^9 gate cycles, with margin
    localparam int BUDGET = 7 * (64 + 512 + 4) + 4;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       div16;
    logic [5:0] code;
    logic       done;
    logic       out_of_range;
    real        f_hz;

    always #25000 clk_ref = ~clk_ref;

    kasel_trim dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (start),
        .div16        (div16),
        .code         (code),
        .done         (done),
        .out_of_range (out_of_range)
    );

    // The logic bench's tt row
    kasel_osc #(
        .L_H (4.53633e-9), .RL_OHM (6.03), .C_COIL_F (53.83e-15), .C_FIX_F (1098.74e-15),
        .C_HARM_F (32.02e-15), .K_BANK (-0.0837),
        .C0_F (8.120e-15), .C1_F (16.236e-15), .C2_F (32.472e-15), .C3_F (65.355e-15),
        .C4_F (130.853e-15), .C5_F (262.047e-15)
    ) oscillator (
        .code (code), .vdd (1.80), .temp (27.0), .f_hz (f_hz), .div16 (div16)
    );

    // ============================================================================================
    // Unknown output bits at every clk_ref edge after the first reset edge
    // ============================================================================================
    int   unknown_outputs = 0;
    int   edges           = 0;
    logic counting        = 1'b0;

    always @(negedge rst_n)
        counting = 1'b1;

    always @(clk_ref)
        if (counting) begin
            edges++;
            for (int i = 0; i < 6; i++)
                if ($isunknown(code[i]))
                    unknown_outputs++;
            if ($isunknown(done))
                unknown_outputs++;
            if ($isunknown(out_of_range))
                unknown_outputs++;
        end

    // ============================================================================================
    // Reset, release, one search
    // ============================================================================================
    initial begin : sequence_of_reset
        int cycles;

        #120000;
        rst_n = 1'b0;
        #510000;
        rst_n = 1'b1;
        repeat (8) @(posedge clk_ref);

        start <= 1'b1;
        @(posedge clk_ref);
        start <= 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < BUDGET) begin
            @(posedge clk_ref);
            cycles++;
        end
        repeat (16) @(posedge clk_ref);

        // A search that never ends leaves the figure unprinted, so the run fails
        if (done !== 1'b1) begin
            $display("reset: done not risen within %0d cycles of the start", BUDGET);
            $fatal(1);
        end
        $display("reset: code %0d, out_of_range %b, done after %0d cycles, %0d clk_ref edges checked",
                 code, out_of_range, cycles, edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
