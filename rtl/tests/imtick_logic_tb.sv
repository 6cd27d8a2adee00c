// -----------------------------------------------------------------------------
// imtick_logic_tb.sv  control logic checked around the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module imtick_logic_tb;

    localparam real PERIOD    = 1000.0;
    localparam real IREF      = 125.0e-9;
    localparam real TIE       = 1.0e-6;
    localparam int  FRAME     = 37;
    localparam int  MAX_MARKS = 64;
    localparam int  STATES    = 17;
    localparam int  PLACES    = 9;
    localparam int  BINS      = 4;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    real        IIN   = 0.0;
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic [4:0] TRIM  = 5'd16;
    logic       GIN1, GIN2, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE;
    logic [9:0] DOUT;
    logic       VALID, EVENT, PEDESTAL;

    imtick_model dut (.*);

    always #(PERIOD / 2.0) CLK = ~CLK;

    // -------------------------------------------------------------------------
    // Frame record
    // -------------------------------------------------------------------------

    // Everything below is what the testbench sees on the pins: the rising
    // clock edges that it makes, the falling edges of EVENT that the logic
    // counts, FIRE, VALID and DOUT.
    real frame_start = 0.0;
    real event_times [MAX_MARKS];
    real fire_times  [MAX_MARKS];
    real valid_rise  = 0.0;
    real valid_fall  = 0.0;
    int  event_count = 0, fire_count = 0, valid_count = 0, valid_fall_count = 0;
    int  dout_at_valid = -1;
    int  frame_errors  = 0;
    bit  recording     = 1'b0;
    string frame_notes = "";

    always @(negedge EVENT) if (recording) begin
        if (event_count < MAX_MARKS) event_times[event_count] = $realtime;
        event_count++;
    end

    always @(posedge FIRE) if (recording) begin
        if (fire_count < MAX_MARKS) fire_times[fire_count] = $realtime;
        fire_count++;
    end

    // DOUT and VALID change at one edge, so DOUT is read 1 ns later
    always @(posedge VALID) if (recording) begin
        valid_count++;
        if (valid_count == 1) valid_rise = $realtime;
        #1.0 if (valid_count == 1) dout_at_valid = $isunknown(DOUT) ? -1 : int'(DOUT);
    end

    always @(negedge VALID) if (recording) begin
        valid_fall_count++;
        if (valid_fall_count == 1) valid_fall = $realtime;
        if ($isunknown(DOUT) || int'(DOUT) != dout_at_valid) begin
            frame_errors++;
            frame_notes = {frame_notes, " dout_moved"};
        end
    end

    // Outputs are checked 1 ps after each change, once zero-delay updates
    // have settled
    always @(GIN1 or GIN2 or GING or GRF1 or GRF2 or GRFG or RST1 or RST2 or DIR or EN
             or ARM or FIRE or DOUT or VALID) begin
        #0.001;
        if (recording && (^{GIN1, GIN2, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE,
                            DOUT, VALID}) === 1'bx) begin
            frame_errors++;
            frame_notes = {frame_notes, $sformatf(" unknown@%0.1f", $realtime - frame_start)};
        end
    end

    // Wake, arming, release and DIR against the sequence
    imtick_wake_checks #(.PERIOD(PERIOD), .TIE(TIE)) wake (
        .CLK, .EVENT, .PEDESTAL, .RST1, .RST2, .DIR, .EN, .ARM, .frame_start, .recording
    );

    // -------------------------------------------------------------------------
    // Reconstruction from the observed edges
    // -------------------------------------------------------------------------

    function automatic real edge_time(int index);
        return frame_start + index * PERIOD;
    endfunction

    function automatic bit near(real a, real b);
        return (a - b < TIE) && (b - a < TIE);
    endfunction

    function automatic bit fire_at(int index);
        for (int i = 0; i < fire_count && i < MAX_MARKS; i++)
            if (near(fire_times[i], edge_time(index))) return 1'b1;
        return 1'b0;
    endfunction

    // An event on an edge, within the time resolution, may go either way.
    // The edge then belongs after the event if the logic treated it so: FIRE
    // at that edge, or VALID half a cycle after it for the last event.
    function automatic bit owned_after(real event_time, int index, bit last);
        if (near(event_time, edge_time(index)))
            return last ? (valid_count > 0 && near(valid_rise, edge_time(index) + PERIOD / 2.0))
                        : fire_at(index);
        return event_time < edge_time(index);
    endfunction

    // The code of the reconstruction equation, for the edges counted in SREF
    // (n) and in each VT and X2 (c). SREF ends at its fifth counted edge and
    // a third edge in one VT and X2 ends the conversion with that digit at 2.
    // Digits that were never converted count as the register bit 0 that the
    // inverting shift register holds for them, c = 1 at even k and 0 at odd k.
    int expected_code, expected_exit, expected_n, expected_completed;
    int expected_digits [8];
    bit expected_overflow, expected_out_of_range;

    task automatic reconstruct();
        int  edge_index, count, sum;

        expected_n            = 0;
        expected_completed    = 0;
        expected_overflow     = 1'b0;
        expected_out_of_range = 1'b0;

        // SREF: edges after edge 2 and before the SREF event
        edge_index = 3;
        forever begin
            if (event_count > 0 && owned_after(event_times[0], edge_index, 1'b0)) break;
            expected_n++;
            if (expected_n == 5) begin expected_overflow = 1'b1; break; end
            edge_index++;
        end

        // Digits: edges after the TV(k) edge and before the X2(k) event
        if (!expected_overflow) begin
            while (expected_completed < 8 && !expected_out_of_range) begin
                count = 0;
                edge_index++;
                forever begin
                    if (event_count > 2 * expected_completed + 2
                        && owned_after(event_times[2 * expected_completed + 2], edge_index,
                                       expected_completed == 7)) break;
                    count++;
                    if (count == 3) begin expected_out_of_range = 1'b1; break; end
                    edge_index++;
                end
                expected_digits[expected_completed] = expected_out_of_range ? 2 : count;
                expected_completed++;
            end
        end
        expected_exit = (expected_overflow || expected_out_of_range) ? edge_index + 1 : edge_index;
        if (expected_exit > FRAME - 1) expected_exit = FRAME - 1;

        if (expected_overflow) begin
            expected_code = 1023;
        end else begin
            sum = 256 * (expected_n + 1) - 1;
            for (int k = 0; k < 8; k++) begin
                int c;
                c = (k < expected_completed) ? expected_digits[k] : ((k % 2 == 0) ? 1 : 0);
                sum = sum - ((k % 2 == 0) ? 1 : -1) * (1 + c) * (1 << (7 - k));
            end
            expected_code = (sum < 0) ? 0 : (sum > 1023) ? 1023 : sum;
        end
    endtask

    // -------------------------------------------------------------------------
    // Edge windows
    // -------------------------------------------------------------------------

    // Events that fall 0 to 20 ns before a rising edge, by place (SREF, then
    // X2(0) to X2(7)) and by distance: 0 to 2, 2 to 5, 5 to 10, 10 to 20 ns
    int  window_count [PLACES][BINS];
    real bin_edges [BINS + 1] = '{0.0, 2.0, 5.0, 10.0, 20.0};

    initial foreach (window_count[place, bin]) window_count[place][bin] = 0;

    task automatic count_windows();
        int  index;
        real lead;
        for (int place = 0; place < PLACES; place++) begin
            index = (place == 0) ? 0 : 2 * place;
            if (index >= event_count || index >= MAX_MARKS) continue;
            lead = PERIOD - ((event_times[index] - frame_start) - PERIOD * $floor((event_times[index] - frame_start) / PERIOD));
            if (lead >= PERIOD - TIE) lead = 0.0;
            for (int bin = 0; bin < BINS; bin++)
                if (lead >= bin_edges[bin] && lead < bin_edges[bin + 1]) window_count[place][bin]++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Frame check
    // -------------------------------------------------------------------------

    int    failures      = 0;
    int    frames_run    = 0;
    real   worst_ideal   = 0.0;
    int    stuck_state   = -1;
    bit    expect_valid  = 1'b1;
    bit    sweeping      = 1'b0;

    task automatic check_frame(string label, bit print_always);
        bit    pass;
        string detail;
        real   ideal_error;

        reconstruct();
        pass   = (frame_errors == 0 && wake.errors == 0);
        detail = {frame_notes, wake.notes};

        if (!expect_valid) begin
            if (valid_count != 0) begin
                pass   = 1'b0;
                detail = {detail, $sformatf(" valids=%0d", valid_count)};
            end
        end else begin
            if (valid_count != 1 || valid_fall_count != 1) begin
                pass   = 1'b0;
                detail = {detail, $sformatf(" valids=%0d", valid_count)};
            end else begin
                if (!near(valid_rise, edge_time(expected_exit) + PERIOD / 2.0)) begin
                    pass   = 1'b0;
                    detail = {detail, $sformatf(" valid_at=%0.3f", (valid_rise - frame_start) / PERIOD)};
                end
                if (!near(valid_fall - valid_rise, PERIOD)) begin
                    pass   = 1'b0;
                    detail = {detail, " valid_width"};
                end
            end
            if (dout_at_valid != expected_code) begin
                pass   = 1'b0;
                detail = {detail, " code"};
            end
        end

        if (expect_valid && stuck_state < 0 && IIN <= 4.0 * IREF) begin
            ideal_error = dout_at_valid - 256.0 * IIN / IREF;
            if (ideal_error < 0.0) ideal_error = -ideal_error;
            if (ideal_error > worst_ideal) worst_ideal = ideal_error;
        end

        if (sweeping) count_windows();
        frames_run++;
        if (!pass) failures++;
        if (!expect_valid && (!pass || print_always)) begin
            $display("%-34s iin=%8.3f nA no VALID expected, valids=%0d%s  %s", label, IIN * 1.0e9,
                     valid_count, detail, pass ? "pass" : "FAIL");
        end else if (!pass || print_always) begin
            string digit_text;
            digit_text = "";
            for (int k = 0; k < expected_completed; k++)
                digit_text = {digit_text, $sformatf("%0d", expected_digits[k])};
            $display("%-34s iin=%8.3f nA code=%4d expected=%4d exit=%2d n=%0d c=%-8s%s  %s",
                     label, IIN * 1.0e9, dout_at_valid, expected_code, expected_exit,
                     expected_n, digit_text, detail, pass ? "pass" : "FAIL");
        end
    endtask

    // -------------------------------------------------------------------------
    // Frame control
    // -------------------------------------------------------------------------

    // The CLEAR edge of a frame: the record restarts and the input is set
    task automatic begin_frame(real current);
        frame_start      = $realtime;
        IIN              = current;
        event_count      = 0;
        fire_count       = 0;
        valid_count      = 0;
        valid_fall_count = 0;
        dout_at_valid    = -1;
        frame_errors     = 0;
        frame_notes      = "";
        expect_valid     = 1'b1;
        recording        = 1'b1;
    endtask

    task automatic run_frame(real current, string label, bit print_always);
        begin_frame(current);
        repeat (FRAME) @(posedge CLK);
        recording = 1'b0;
        check_frame(label, print_always);
    endtask

    // The comparator stays stuck from the start of armed state `state`
    // (0 for SREF, 2k + 1 for VT(k), 2k + 2 for X2(k)) to the end of the frame
    task automatic run_stuck_frame(real current, int state, string label);
        begin_frame(current);
        stuck_state = state;
        if (state == 0) dut.comparator_stuck = 1'b1;
        fork
            begin
                wait (event_count == state);
                dut.comparator_stuck = 1'b1;
            end
        join_none
        repeat (FRAME) @(posedge CLK);
        disable fork;
        dut.comparator_stuck = 1'b0;
        recording = 1'b0;
        check_frame(label, 1'b1);
        stuck_state = -1;
    endtask

    function automatic string state_name(int state);
        if (state == 0)     return "SREF";
        if (state % 2 == 1) return $sformatf("VT(%0d)", (state - 1) / 2);
        return $sformatf("X2(%0d)", (state - 2) / 2);
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        real sweep_step, current;
        int  sweep_frames;

        if (!$value$plusargs("sweep_step=%f", sweep_step)) sweep_step = 0.171e-9;

        // A falling edge on RST_N, not an initial 0, clears the event registers
        #1.0    RST_N = 1'b0;
        #1199.0 RST_N = 1'b1;
        @(posedge CLK);

        // Fine sweep of the range
        sweep_frames = 0;
        sweeping     = 1'b1;
        for (current = 0.0; current <= 4.0 * IREF; current += sweep_step) begin
            run_frame(current, "sweep", 1'b0);
            sweep_frames++;
        end
        sweeping = 1'b0;
        $display("sweep: %0d frames from 0 to 500 nA in steps of %0.4f nA", sweep_frames,
                 sweep_step * 1.0e9);

        // Over range
        run_frame(600.0e-9,  "over range", 1'b1);
        run_frame(1.0e-6,    "over range", 1'b1);
        run_frame(2.0e-6,    "over range", 1'b1);
        run_frame(250.0e-9,  "after over range", 1'b1);

        // Comparator stuck in each armed state, then a normal frame
        for (int state = 0; state < STATES; state++) begin
            run_stuck_frame(287.3e-9, state, {"stuck in ", state_name(state)});
            run_frame(287.3e-9, "after it", 1'b0);
        end

        // Reset in the middle of a frame, during X2(2). The frame that it cuts
        // must give no VALID, the outputs must hold the capacitors reset and
        // the comparator off while RST_N is low, and the first rising edge
        // after it starts a new frame.
        begin_frame(300.0e-9);
        expect_valid = 1'b0;
        wait (event_count == 6);
        #100.0 RST_N = 1'b0;
        #1.0;
        if (!(RST1 === 1'b1 && RST2 === 1'b1 && EN === 1'b0 && ARM === 1'b0 && FIRE === 1'b0
              && VALID === 1'b0)) begin
            frame_errors++;
            frame_notes = {frame_notes, " not_safe_in_reset"};
        end
        @(negedge CLK);
        @(negedge CLK);
        #250.0 RST_N = 1'b1;
        @(posedge CLK);
        recording = 1'b0;
        check_frame("reset in X2(2)", 1'b1);
        for (int frame = 0; frame < 3; frame++) run_frame(300.0e-9, "after reset", 1'b1);

        // Summary
        $display("coverage: events 0-2, 2-5, 5-10 and 10-20 ns before a rising edge, counted over the sweep");
        for (int place = 0; place < PLACES; place++)
            $display("coverage %-6s %4d %4d %4d %4d", state_name(2 * place),
                     window_count[place][0], window_count[place][1], window_count[place][2],
                     window_count[place][3]);
        $display("frames: %0d, worst |code - 256 Iin/Iref| in range %0.3f LSB (model, test parameters)",
                 frames_run, worst_ideal);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Guard for a sequencer that stops advancing
    initial begin
        #(10000.0 * FRAME * PERIOD);
        $display("timeout");
        $display("failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
