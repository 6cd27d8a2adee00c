// -----------------------------------------------------------------------------
// imtick_control.sv  conversion sequencer and output register
// -----------------------------------------------------------------------------

module imtick_control (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EVENT,
    input  logic       PEDESTAL,
    output logic       GIN1_N,
    output logic       GING_N,
    output logic       GRF1_N,
    output logic       GRF2_N,
    output logic       GRFG_N,
    output logic       RST1_N,
    output logic       RST2_N,
    output logic       DIR_N,
    output logic       EN_N,
    output logic       ARM_N,
    output logic       FIRE_N,
    output logic [9:0] DOUT,
    output logic       VALID
);

    localparam logic [5:0] LAST_EDGE     = 6'd36;
    localparam logic [3:0] LAST_DIGIT    = 4'd8;
    localparam logic [3:0] ALL_FINISHES  = 4'd9;
    localparam logic [2:0] OVERFLOW_N    = 3'd5;

    // -------------------------------------------------------------------------
    // Clock domain, rising edge
    // -------------------------------------------------------------------------

    logic [5:0] frame_edge;
    logic       sin_phase;
    logic       run_phase;
    logic       live_phase;
    logic       sin_toggle;
    logic       owner;
    logic       domains_enable;
    logic       started;

    logic       stopped;
    logic       finish_token;
    logic       rise_token;

    logic [5:0] next_edge;
    assign next_edge = (frame_edge == LAST_EDGE) ? 6'd0 : frame_edge + 6'd1;

    // Frame counter and phases. The reset value makes the first edge after
    // reset the CLEAR edge.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            frame_edge     <= LAST_EDGE;
            sin_phase      <= 1'b0;
            run_phase      <= 1'b0;
            live_phase     <= 1'b0;
            sin_toggle     <= 1'b0;
            domains_enable <= 1'b0;
            started        <= 1'b0;
        end else begin
            frame_edge     <= next_edge;
            sin_phase      <= (next_edge == 6'd1);
            run_phase      <= (next_edge >= 6'd2);
            live_phase     <= (next_edge >= 6'd1);
            sin_toggle     <= sin_toggle ^ (next_edge == 6'd1);
            domains_enable <= (next_edge != 6'd0) & ~stopped;
            if (next_edge == 6'd1) started <= 1'b1;
        end
    end

    // Edge ownership. This is the only register that samples the event
    // domain, so every rising edge is taken as before or after the event
    // that ends SREF or X2(k) by this one decision, and FIRE and the edge
    // counts below both follow it.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) owner <= 1'b0;
        else        owner <= finish_token;
    end

    // -------------------------------------------------------------------------
    // Event domain
    // -------------------------------------------------------------------------

    // RST_N clears both reset sources at once. They are registers rather than
    // RST_N itself so that a reset held low from time zero, with no falling
    // edge, still reaches this domain at the first clock edge.
    logic       domain_reset_n, token_reset_n;
    assign domain_reset_n = domains_enable;
    assign token_reset_n  = domains_enable | started;

    logic       rise_flip, rise_turn, rise_done;
    logic       fall_flip, fall_turn, fall_done;
    logic [3:0] digit_count;
    logic       final_gate;
    logic       finishing;

    assign finishing = (fall_flip == fall_turn);

    // The phase is a two-bit Johnson count (flip, turn) that moves one bit per
    // event. flip == turn in SREF and X2, flip != turn in TV and VT, and turn
    // is high while C1 is X. The rising-edge copy already holds the state that
    // follows the event, so DIR and EN do not move when EVENT falls.
    always_ff @(posedge EVENT or negedge domain_reset_n) begin
        if (!domain_reset_n) begin
            rise_flip <= 1'b0;
            rise_turn <= 1'b0;
            rise_done <= 1'b0;
        end else begin
            rise_flip <= fall_flip ^ (~finishing & ~fall_done);
            rise_turn <= fall_turn ^ (finishing & ~fall_done & (digit_count != LAST_DIGIT));
            rise_done <= fall_done | (finishing & (digit_count == LAST_DIGIT));
        end
    end

    // Falling edge of EVENT, digit_count = k + 1
    always_ff @(negedge EVENT or negedge domain_reset_n) begin
        if (!domain_reset_n) begin
            fall_flip   <= 1'b0;
            fall_turn   <= 1'b0;
            fall_done   <= 1'b0;
            digit_count <= 4'd0;
            final_gate  <= 1'b0;
        end else begin
            fall_flip   <= rise_flip;
            fall_turn   <= rise_turn;
            fall_done   <= rise_done;
            if (finishing && !fall_done && digit_count != LAST_DIGIT)
                digit_count <= digit_count + 4'd1;
            final_gate  <= final_gate | (~finishing & (digit_count == LAST_DIGIT));
        end
    end

    // Kept out of the per-frame clear, because clearing it would hand the
    // owner register a change that no event made. finish_token copies
    // rise_token as EVENT falls, and the wake compares owner with rise_token,
    // which stays still then.
    always_ff @(posedge EVENT or negedge token_reset_n) begin
        if (!token_reset_n) rise_token <= 1'b0;
        else                rise_token <= rise_token ^ finishing;
    end

    always_ff @(negedge EVENT or negedge token_reset_n) begin
        if (!token_reset_n) finish_token <= 1'b0;
        else                finish_token <= rise_token;
    end

    // -------------------------------------------------------------------------
    // Pedestal domain
    // -------------------------------------------------------------------------

    // pedestal_mark holds the inverse of flip at the last pedestal of a TV,
    // so VT begins when it differs from flip. The SIN pedestal leaves it.
    logic pedestal_mark;
    logic pedestal_sin;
    logic pedestal_seen;

    always_ff @(negedge PEDESTAL or negedge domain_reset_n) begin
        if (!domain_reset_n)            pedestal_mark <= 1'b0;
        else if (fall_flip ^ fall_turn) pedestal_mark <= ~fall_flip;
    end

    // Wake for SREF, set by the SIN pedestal as the first of the frame
    always_ff @(negedge PEDESTAL or negedge domain_reset_n) begin
        if (!domain_reset_n) pedestal_seen <= 1'b0;
        else                 pedestal_seen <= 1'b1;
    end

    always_ff @(negedge PEDESTAL or negedge token_reset_n) begin
        if (!token_reset_n) pedestal_sin <= 1'b0;
        else                pedestal_sin <= sin_toggle;
    end

    // -------------------------------------------------------------------------
    // Clock domain, falling edge
    // -------------------------------------------------------------------------

    // Every count, the code and the output register are updated half a cycle
    // after the rising edge that they concern, once the owner register has
    // settled, so DOUT and VALID change at the falling edge after the EXIT
    // edge.
    logic       fire_clear;
    logic       owner_seen;
    logic [3:0] finishes;
    logic [2:0] edge_count;
    logic [2:0] count_n;
    logic [7:0] digit_bits;
    logic [7:0] two_flags;
    logic       exit_pending;
    logic       reported;

    logic       next_stopped, next_exit_pending, next_reported, load, digit_write;
    logic [3:0] next_finishes;
    logic [2:0] next_edge_count, next_count_n;
    logic [7:0] next_digit_bits, next_two_flags;

    logic       new_finish;
    logic       digit_done;
    logic [1:0] digit_value;
    logic       digit_even;

    assign new_finish = owner ^ owner_seen;
    assign digit_even = finishes[0];

    always_comb begin
        next_finishes     = finishes;
        next_edge_count   = edge_count;
        next_count_n      = count_n;
        next_digit_bits   = digit_bits;
        next_two_flags    = two_flags;
        next_stopped      = stopped;
        next_exit_pending = exit_pending;
        next_reported     = reported;
        load              = 1'b0;
        digit_write       = 1'b0;
        digit_done        = 1'b0;
        digit_value       = 2'd0;

        // SREF count and overflow
        if (run_phase && !stopped && finishes == 4'd0) begin
            if (new_finish) begin
                next_count_n    = edge_count;
                next_finishes   = 4'd1;
                next_edge_count = 3'd0;
                digit_write     = 1'b1;
            end else if (frame_edge >= 6'd3) begin
                if (edge_count == 3'd4) begin
                    next_count_n      = OVERFLOW_N;
                    digit_write       = 1'b1;
                    next_stopped      = 1'b1;
                    next_exit_pending = 1'b1;
                end else begin
                    next_edge_count = edge_count + 3'd1;
                end
            end

        // VT(k) and X2(k) count, digit k = finishes - 1
        end else if (run_phase && !stopped) begin
            if (new_finish || edge_count == 3'd2) begin
                digit_done      = 1'b1;
                digit_write     = 1'b1;
                digit_value     = new_finish ? 2'(edge_count) : 2'd2;
                next_finishes   = finishes + 4'd1;
                next_edge_count = 3'd0;
                if (!new_finish) begin
                    next_stopped      = 1'b1;
                    next_exit_pending = 1'b1;
                end else if (next_finishes == ALL_FINISHES) begin
                    next_stopped      = 1'b1;
                    load              = 1'b1;
                end
            end else begin
                next_edge_count = edge_count + 3'd1;
            end

        end else if (exit_pending) begin
            load              = 1'b1;
            next_exit_pending = 1'b0;
        end

        // Even digits are stored inverted. A digit of 2 stores the bit of a
        // 1 and sets its two-edge flag.
        if (digit_done) begin
            next_digit_bits = (digit_bits << 1) | {7'd0, digit_even ^ (digit_value != 2'd0)};
            next_two_flags  = (two_flags << 1) | {7'd0, digit_value == 2'd2};
        end

        // Edge 36 stands in for a missing EXIT edge
        if (frame_edge == LAST_EDGE && !reported && !load) begin
            load         = 1'b1;
            next_stopped = 1'b1;
            if (next_finishes == 4'd0) begin
                next_count_n = OVERFLOW_N;
                digit_write  = 1'b1;
            end
        end

        if (load) begin
            next_reported     = 1'b1;
            next_exit_pending = 1'b0;
        end
    end

    // Code assembly, with missing digits shifted in as 0. The two-edge
    // correction adds for odd digits and subtracts for even ones.
    logic [3:0]         shift;
    logic [7:0]         aligned_bits, aligned_twos;
    logic signed [11:0] code_sum;
    logic [9:0]         code;

    assign shift        = (next_finishes == 4'd0) ? 4'd8 : ALL_FINISHES - next_finishes;
    assign aligned_bits = next_digit_bits << shift;
    assign aligned_twos = next_two_flags << shift;
    assign code_sum     = $signed({1'b0, next_count_n, 8'd0})
                        + $signed({4'd0, aligned_bits})
                        + $signed({4'd0, aligned_twos & 8'h55})
                        - $signed({4'd0, aligned_twos & 8'hAA});
    assign code         = (code_sum < 0)           ? 10'd0
                        : (code_sum > 12'sd1023)   ? 10'd1023
                        : code_sum[9:0];

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            fire_clear <= 1'b0;
            owner_seen <= 1'b0;
            edge_count <= 3'd0;
            VALID      <= 1'b0;
        end else begin
            fire_clear <= owner ^ sin_toggle;
            owner_seen <= owner;
            edge_count <= (frame_edge == 6'd0) ? 3'd0 : next_edge_count;
            VALID      <= (frame_edge != 6'd0) & load;
        end
    end

    // -------------------------------------------------------------------------
    // Gated falling-edge clocks
    // -------------------------------------------------------------------------

    // The digit and state registers and DOUT take a falling clock edge only
    // in the cycles that write them, to save their clock power. Each gate
    // latches its enable while CLK is high, so the gated clock rises exactly
    // with the falling edge of CLK and cannot glitch.
    logic clock_fall, digits_enable, output_enable, digits_clock, output_clock;

    assign clock_fall    = ~CLK;
    assign digits_enable = digit_write | load | (frame_edge == 6'd0);
    assign output_enable = load & (frame_edge != 6'd0);

    imtick_clock_gate digits_gate (.CLK(clock_fall), .GATE(digits_enable), .GCLK(digits_clock));
    imtick_clock_gate output_gate (.CLK(clock_fall), .GATE(output_enable), .GCLK(output_clock));

    always_ff @(posedge digits_clock or negedge RST_N) begin
        if (!RST_N) begin
            finishes     <= 4'd0;
            count_n      <= 3'd0;
            digit_bits   <= 8'd0;
            two_flags    <= 8'd0;
            stopped      <= 1'b1;
            exit_pending <= 1'b0;
            reported     <= 1'b1;
        end else if (frame_edge == 6'd0) begin
            finishes     <= 4'd0;
            count_n      <= 3'd0;
            digit_bits   <= 8'd0;
            two_flags    <= 8'd0;
            stopped      <= 1'b0;
            exit_pending <= 1'b0;
            reported     <= 1'b0;
        end else begin
            finishes     <= next_finishes;
            count_n      <= next_count_n;
            digit_bits   <= next_digit_bits;
            two_flags    <= next_two_flags;
            stopped      <= next_stopped;
            exit_pending <= next_exit_pending;
            reported     <= next_reported;
        end
    end

    always_ff @(posedge output_clock or negedge RST_N) begin
        if (!RST_N) DOUT <= 10'd0;
        else        DOUT <= code;
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // Each gate port drives one kit inverter on VDDA at the analog block, so
    // the ports carry the complement of the gate. GIN2 is tied to VDDA there.
    logic active, sin_pending, vt_fall, armed, awake, ref_c1, ref_c2, ended;
    logic pulse_both, pulse_x;
    logic reset_c1, reset_c2, enable, arm, fire;

    assign active      = run_phase & ~stopped & ~fall_done;
    assign sin_pending = sin_toggle ^ pedestal_sin;
    assign vt_fall     = (fall_flip ^ fall_turn) & (pedestal_mark != fall_flip);

    assign ref_c1      = (sin_phase & sin_pending) | (active & (fall_turn ^ vt_fall));
    assign ref_c2      = active & ~(fall_turn ^ vt_fall);
    assign ended       = stopped | rise_done;
    assign pulse_both  = EVENT & finishing;
    assign pulse_x     = EVENT & ~finishing;

    // Steering, gate low is on
    assign GIN1_N = sin_phase;
    assign GING_N = ~sin_phase;
    assign GRF1_N = ref_c1;
    assign GRF2_N = ref_c2;
    assign GRFG_N = ~(ref_c1 | ref_c2);

    // Resets. Each hold term is one register, so no edge of the sequence
    // can let a reset glitch open (SIN to SREF moves sin_phase and run_phase
    // at the same edge).
    assign reset_c1 = ~live_phase | ended | pulse_both | (pulse_x & fall_turn);
    assign reset_c2 = ~live_phase | ended | pulse_both | (pulse_x & ~fall_turn);
    assign RST1_N   = ~reset_c1;
    assign RST2_N   = ~reset_c2;

    // Comparator. The preamp wakes at the end of the SIN pedestal and at the
    // TV edge, and the latch is armed at the ramp's start. Each wake term is
    // one register that moves at the wake alone (pedestal_seen, owner against
    // rise_token). Two that move together, such as live_phase and sin_toggle
    // at the SIN edge or ~EVENT and finish_token at the end of an X2 pulse,
    // let EN open for a gate delay as a capacitor leaves reset. ARM is taken
    // from EN, so the latch is never armed with the preamp asleep.
    assign armed  = (rise_flip == rise_turn) | (pedestal_mark != rise_flip);
    assign awake  = pedestal_seen & (armed | (owner == rise_token));
    assign enable = ~EVENT & ~stopped & ~rise_done & awake;
    assign arm    = enable & run_phase & armed;
    assign EN_N   = ~enable;
    assign ARM_N  = ~arm;
    assign DIR_N  = ~rise_flip;

    // The SIN pulse, then one pulse per owner change. The last change of a
    // conversion is masked, because after X2(7) the edge is the EXIT edge.
    assign fire   = (owner ^ sin_toggle ^ fire_clear) & ~final_gate;
    assign FIRE_N = ~fire;

endmodule

// -----------------------------------------------------------------------------
// Clock gate, the kit's latch cell in synthesis
// -----------------------------------------------------------------------------

// Synthesis defines IMTICK_KIT_CELLS and takes the kit's integrated gate, whose
// Liberty times the enable against the clock edge. A discrete latch and gate
// would be timed with the latch borrowing, at a slack of exactly zero.
module imtick_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef IMTICK_KIT_CELLS
    sg13g2_lgcp_1 gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
    logic held;

    always_latch if (!CLK) held = GATE;

    assign GCLK = CLK & held;
`endif

endmodule
