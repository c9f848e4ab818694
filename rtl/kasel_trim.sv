// ------------------------------------------------------------------------------------------------
// kasel_trim.sv     tester's trim search on counts
// ------------------------------------------------------------------------------------------------
module kasel_trim #(
    parameter int TARGET       = 3200,   // 2.000 GHz at 0.625 MHz a count
    parameter int SETTLE_LOG2  = 6,
    parameter int GATE_LOG2    = 9,
    parameter int COUNT_WIDTH  = 13      // saturates at 8191 counts, 5.1 GHz
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       div16,
    output logic [5:0] code,
    output logic       done,
    output logic       out_of_range
);
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] GATE   = 3'd2;
    localparam logic [2:0] DRAIN  = 3'd3;
    localparam logic [2:0] DECIDE = 3'd4;

    localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT = COUNT_WIDTH'(TARGET);
    localparam logic [COUNT_WIDTH:0]   TARGET_SUM   = (COUNT_WIDTH + 1)'(2 * TARGET);

    // ============================================================================================
    // Reset synchronisers
    // ============================================================================================
    // rst_n clears each domain at once and is released on two edges of that domain's own clock.
    logic [1:0] ref_reset_sync;
    logic [1:0] div16_reset_sync;
    logic       ref_reset_n;
    logic       div16_reset_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            ref_reset_sync <= 2'b00;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge div16 or negedge rst_n)
        if (!rst_n)
            div16_reset_sync <= 2'b00;
        else
            div16_reset_sync <= {div16_reset_sync[0], 1'b1};

    assign ref_reset_n   = ref_reset_sync[1];
    assign div16_reset_n = div16_reset_sync[1];

    // ============================================================================================
    // div16 domain: gate synchroniser and edge counter
    // ============================================================================================
    // The counter clears on the first edge of an open gate and holds after it closes, until the
    // next gate. It saturates, so an oscillator above the counter's range still reads as fast.
    logic                   gate;
    logic [1:0]             gate_sync;
    logic                   gate_last;
    logic [COUNT_WIDTH-1:0] div16_count;

    always_ff @(posedge div16 or negedge div16_reset_n)
        if (!div16_reset_n) begin
            gate_sync   <= 2'b00;
            gate_last   <= 1'b0;
            div16_count <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_last <= gate_sync[1];
            if (gate_sync[1] && !gate_last)
                div16_count <= COUNT_WIDTH'(1);
            else if (gate_sync[1] && !(&div16_count))
                div16_count <= div16_count + 1'b1;
        end

    // ============================================================================================
    // clk_ref domain: acknowledge synchroniser
    // ============================================================================================
    // gate_last is the acknowledge. It falls one div16 edge after the counter's last step, and
    // it reaches the FSM two clk_ref edges later, so div16_count is static whenever it is read.
    logic [1:0] ack_sync;

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n)
            ack_sync <= 2'b00;
        else
            ack_sync <= {ack_sync[0], gate_last};

    // ============================================================================================
    // clk_ref domain: search
    // ============================================================================================
    logic [2:0]             state;
    logic [GATE_LOG2-1:0]   timer;
    logic [5:0]             trial_bit;
    logic                   zero_trial;
    logic                   gate_opened;
    logic                   start_last;
    logic [COUNT_WIDTH-1:0] count_fast;
    logic [COUNT_WIDTH-1:0] count_slow;

    logic                   settled;
    logic                   gate_end;
    logic                   drained;
    logic [COUNT_WIDTH-1:0] measured;
    logic                   reached;
    logic [5:0]             kept_code;
    logic [COUNT_WIDTH:0]   bracket_sum;

    assign settled  = &timer[SETTLE_LOG2-1:0];
    assign gate_end = &timer;

    // The drain wait ends on the acknowledge or after 2^SETTLE_LOG2 cycles. A gate that was
    // never acknowledged, or whose acknowledge never fell, reads 0 counts because div16 has
    // stopped or is far too slow, and its count bus may still be moving.
    assign drained  = !ack_sync[1] || settled;
    assign measured = (gate_opened && !ack_sync[1]) ? div16_count : '0;
    assign reached  = measured >= TARGET_COUNT;
    assign kept_code = reached ? code : (code & ~trial_bit);

    // With count(c) >= TARGET > count(c + 1), c is strictly nearer exactly when the two
    // counts add up to less than 2 TARGET. A tie goes to c + 1.
    assign bracket_sum = {1'b0, count_fast} + {1'b0, count_slow};

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state        <= IDLE;
            timer        <= '0;
            trial_bit    <= 6'b000000;
            zero_trial   <= 1'b0;
            gate         <= 1'b0;
            gate_opened  <= 1'b0;
            start_last   <= 1'b1;
            count_fast   <= '0;
            count_slow   <= '0;
            code         <= 6'd0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                // Start: a rising edge of start, sampled on clk_ref, begins a search from IDLE,
                // whether or not an earlier search is done. A start held high through reset
                // must fall and rise again. While a search runs, start is ignored, and the
                // running search completes with its own timing.
                IDLE:
                    if (start && !start_last) begin
                        done         <= 1'b0;
                        out_of_range <= 1'b0;
                        zero_trial   <= 1'b0;
                        trial_bit    <= 6'b100000;
                        code         <= 6'b100000;
                        timer        <= '0;
                        state        <= SETTLE;
                    end

                // Settle after a code change
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (settled) begin
                        timer <= '0;
                        gate  <= 1'b1;
                        state <= GATE;
                    end
                end

                // Gate of 2^GATE_LOG2 cycles
                GATE: begin
                    timer <= timer + 1'b1;
                    if (gate_end) begin
                        timer       <= '0;
                        gate        <= 1'b0;
                        gate_opened <= ack_sync[1];
                        state       <= DRAIN;
                    end
                end

                // Read after the acknowledge falls
                DRAIN: begin
                    timer <= timer + 1'b1;
                    if (drained) begin
                        timer <= '0;
                        if (reached)
                            count_fast <= measured;
                        else
                            count_slow <= measured;

                        if (zero_trial) begin
                            if (reached)
                                state <= DECIDE;
                            else begin
                                out_of_range <= 1'b1;
                                done         <= 1'b1;
                                state        <= IDLE;
                            end
                        end else if (trial_bit[0]) begin
                            code  <= kept_code;
                            state <= DECIDE;
                        end else begin
                            code      <= kept_code | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                            state     <= SETTLE;
                        end
                    end
                end

                // Bracket and saturation
                DECIDE: begin
                    if (&code) begin
                        out_of_range <= count_fast > TARGET_COUNT;
                        done         <= 1'b1;
                        state        <= IDLE;
                    end else if (code == 6'd0 && !zero_trial) begin
                        zero_trial <= 1'b1;
                        state      <= SETTLE;
                    end else begin
                        if (bracket_sum >= TARGET_SUM)
                            code <= code + 1'b1;
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end
endmodule
