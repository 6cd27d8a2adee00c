// -----------------------------------------------------------------------------
// imtick_control_tb.sv  self-checking testbench on ideal ramps
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module imtick_control_tb;

    localparam real PERIOD       = 1000.0;
    localparam real IREF         = 125.0;
    localparam real CAPACITANCE  = 1.5;
    localparam real FIRE_DELAY   = 1.0;
    localparam real TIE          = 1.0e-6;
    localparam int  FRAME        = 37;
    localparam int  MAX_CASES    = 512;
    localparam int  MAX_MARKS    = 64;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       CLK = 1'b0, RST_N, EVENT = 1'b0, PEDESTAL = 1'b0;
    logic       GIN1_N, GING_N, GRF1_N, GRF2_N, GRFG_N, RST1_N, RST2_N, DIR_N, EN_N, ARM_N, FIRE_N;
    logic [9:0] DOUT;
    logic       VALID;

    imtick_control dut (.*);

    // gates behind the top level's kit inverters, GIN2 tied off
    logic       GIN1, GIN2, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE;

    assign {GIN1, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE}
         = ~{GIN1_N, GING_N, GRF1_N, GRF2_N, GRFG_N, RST1_N, RST2_N, DIR_N, EN_N, ARM_N, FIRE_N};
    assign GIN2 = 1'b1;

    always #(PERIOD / 2.0) CLK = ~CLK;

    // -------------------------------------------------------------------------
    // Case table
    // -------------------------------------------------------------------------

    string case_kind     [MAX_CASES];
    string case_label    [MAX_CASES];
    real   case_iin      [MAX_CASES];
    real   case_delay    [MAX_CASES];
    real   case_width    [MAX_CASES];
    real   case_pedestal [MAX_CASES];
    int    case_stuck    [MAX_CASES];
    int    case_group    [MAX_CASES];
    int    case_probe    [MAX_CASES];
    int    case_total = 0;

    function automatic void add_case(string kind, string label, real iin, real delay,
                                     real width, real pedestal, int stuck, int group,
                                     int probe = -1);
        case_kind[case_total]     = kind;
        case_label[case_total]    = label;
        case_iin[case_total]      = iin;
        case_delay[case_total]    = delay;
        case_width[case_total]    = width;
        case_pedestal[case_total] = pedestal;
        case_stuck[case_total]    = stuck;
        case_group[case_total]    = group;
        case_probe[case_total]    = probe;
        case_total                = case_total + 1;
    endfunction

    // Input that puts the SREF event delta before edge j of the frame
    function automatic real sref_input(int edge_index, real delta, real delay, real width,
                                       real pedestal);
        return IREF / PERIOD * ((edge_index - 2) * PERIOD - delta
                                - FIRE_DELAY - pedestal - delay - width);
    endfunction

    // Input that puts the X2(0) event delta before the second edge after the
    // TV(0) edge, with TV(0) ending at edge 5
    function automatic real x2_input(real delta, real delay, real width, real pedestal);
        real residual;
        residual = (2.0 * PERIOD - delta - 3.0 * (FIRE_DELAY + pedestal)
                    - 3.0 * (delay + width)) / 2.0;
        return IREF / PERIOD * (3.0 * PERIOD - residual
                                - FIRE_DELAY - pedestal - delay - width);
    endfunction

    // -------------------------------------------------------------------------
    // Analog side
    // -------------------------------------------------------------------------

    real iin_na      = 0.0;
    real delay_ns    = 20.0;
    real width_ns    = 80.0;
    real pedestal_ns = 80.0;
    int  stuck_state = -1;
    int  state_index = 0;

    real v1 = 0.0, v2 = 0.0, slope1 = 0.0, slope2 = 0.0, last_time = 0.0;
    int  ramp_generation  = 0;
    int  latch_generation = 0;
    bit  tripped          = 1'b0;
    bit  pedestal_busy    = 1'b0;

    task automatic trip_after(int generation, real wait_ns);
        #(wait_ns);
        if (generation == ramp_generation && ARM === 1'b1 && !tripped) begin
            tripped = 1'b1;
            fork
                pulse_event(latch_generation);
            join_none
        end
    endtask

    // The whole crossing delay sits before the latch output, so a latch that
    // is disarmed within it gives no pulse.
    task automatic pulse_event(int generation);
        #(delay_ns);
        if (generation == latch_generation) begin
            EVENT = 1'b1;
            #(width_ns);
            EVENT = 1'b0;
        end
    endtask

    task automatic pulse_pedestal();
        pedestal_busy = 1'b1;
        #(FIRE_DELAY);
        PEDESTAL = 1'b1;
        #(pedestal_ns);
        PEDESTAL = 1'b0;
        pedestal_busy = 1'b0;
    endtask

    function automatic real branch_current(logic iin_gate, logic iref_gate);
        return ((iin_gate === 1'b0) ? iin_na : 0.0) + ((iref_gate === 1'b0) ? IREF : 0.0);
    endfunction

    task automatic update_ramps();
        real now, gap, rate;
        now  = $realtime;
        v1   = v1 + slope1 * (now - last_time);
        v2   = v2 + slope2 * (now - last_time);
        last_time = now;

        // Slopes in volts per ns, resets hold the plate at zero
        if (RST1 === 1'b1) begin v1 = 0.0; slope1 = 0.0; end
        else slope1 = branch_current(GIN1, GRF1) / CAPACITANCE * 1.0e-6;
        if (RST2 === 1'b1) begin v2 = 0.0; slope2 = 0.0; end
        else slope2 = branch_current(GIN2, GRF2) / CAPACITANCE * 1.0e-6;

        ramp_generation = ramp_generation + 1;
        if (ARM !== 1'b1) begin
            if (tripped) latch_generation = latch_generation + 1;
            tripped = 1'b0;
        end else if (!tripped && state_index != stuck_state) begin
            gap  = (DIR === 1'b1) ? v1 - v2 : v2 - v1;
            rate = (DIR === 1'b1) ? slope1 - slope2 : slope2 - slope1;
            if (gap >= 0.0) begin
                fork
                    trip_after(ramp_generation, 0.0);
                join_none
            end else if (rate > 0.0) begin
                fork
                    trip_after(ramp_generation, -gap / rate);
                join_none
            end
        end
    endtask

    always @(GIN1 or GIN2 or GRF1 or GRF2 or RST1 or RST2 or ARM or DIR) update_ramps();

    always @(posedge FIRE) begin
        if (!pedestal_busy) begin
            fork
                pulse_pedestal();
            join_none
        end
    end

    // -------------------------------------------------------------------------
    // Frame records
    // -------------------------------------------------------------------------

    real frame_start = 0.0;
    real event_times [MAX_MARKS];
    real fire_times  [MAX_MARKS];
    real valid_rises [MAX_MARKS];
    real valid_falls [MAX_MARKS];
    int  event_count = 0, fire_count = 0, valid_count = 0, valid_fall_count = 0;
    int  dout_at_valid = -1;
    int  protocol_errors = 0;
    bit  recording = 1'b0;

    always @(negedge EVENT) if (recording) begin
        if (event_count < MAX_MARKS) event_times[event_count] = $realtime;
        event_count = event_count + 1;
        state_index = state_index + 1;
    end

    always @(posedge FIRE) if (recording) begin
        if (fire_count < MAX_MARKS) fire_times[fire_count] = $realtime;
        fire_count = fire_count + 1;
    end

    always @(posedge VALID) if (recording) begin
        if (valid_count < MAX_MARKS) valid_rises[valid_count] = $realtime;
        valid_count = valid_count + 1;
        #1.0 dout_at_valid = DOUT;
    end

    always @(negedge VALID) if (recording) begin
        if (valid_fall_count < MAX_MARKS) valid_falls[valid_fall_count] = $realtime;
        valid_fall_count = valid_fall_count + 1;
        if (DOUT !== dout_at_valid) begin
            protocol_errors = protocol_errors + 1;
            $display("  DOUT moved while VALID high at %0.3f ns", $realtime);
        end
    end

    // -------------------------------------------------------------------------
    // Protocol monitors
    // -------------------------------------------------------------------------

    // Checked 1 ps after each change, once zero-delay updates have settled
    always @(EVENT or EN or ARM or GIN1 or GIN2 or GING or GRF1 or GRF2 or GRFG or RST1 or RST2
             or DIR or FIRE or VALID or DOUT) begin
        #0.001;
        if (recording) begin
            if ((^{GIN1, GIN2, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE, DOUT,
                   VALID}) === 1'bx) begin
                protocol_errors = protocol_errors + 1;
                $display("  unknown output at %0.3f ns", $realtime);
            end
            if ({1'b0, ~GIN1} + {1'b0, ~GIN2} + {1'b0, ~GING} != 2'd1
                || {1'b0, ~GRF1} + {1'b0, ~GRF2} + {1'b0, ~GRFG} != 2'd1) begin
                protocol_errors = protocol_errors + 1;
                $display("  steering not one-hot at %0.3f ns", $realtime);
            end
        end
    end

    always @(DIR) if (recording && EN === 1'b1) begin
        protocol_errors = protocol_errors + 1;
        $display("  DIR moved while EN high at %0.3f ns", $realtime);
    end

    // Wake, arming, release and DIR against the sequence
    imtick_wake_checks #(.PERIOD(PERIOD), .TIE(TIE)) wake (
        .CLK, .EVENT, .PEDESTAL, .RST1, .RST2, .DIR, .EN, .ARM, .frame_start, .recording
    );

    // An output that moves twice in one time step has a hazard between
    // registers that change together
    logic [11:0] analog_gates, previous_gates = '0;
    real         change_time [12];
    assign analog_gates = {GIN1, GIN2, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE};

    initial foreach (change_time[i]) change_time[i] = -1.0;

    always @(analog_gates) begin
        for (int i = 0; i < 12; i++) begin
            if (analog_gates[i] !== previous_gates[i]) begin
                if (recording && change_time[i] == $realtime) begin
                    protocol_errors = protocol_errors + 1;
                    $display("  glitch on output %0d at %0.3f ns", 11 - i, $realtime);
                end
                change_time[i] = $realtime;
            end
        end
        previous_gates = analog_gates;
    end

    // -------------------------------------------------------------------------
    // Frame check
    // -------------------------------------------------------------------------

    int  failures      = 0;
    int  last_exit     = 0;
    bit  last_pass     = 1'b0;
    real last_error    = 0.0;
    int  last_code     = 0;
    int  last_expected = 0;
    string last_detail = "";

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

    function automatic bit valid_after(int index);
        return valid_count > 0 && near(valid_rises[0], edge_time(index) + PERIOD / 2.0);
    endfunction

    // An event exactly on an edge may go either way. The edge belongs after
    // it when the device treated it so (FIRE there, or VALID after it for
    // the last event).
    function automatic bit owned_after(real event_time, int index, bit last);
        if (near(event_time, edge_time(index)))
            return last ? valid_after(index) : fire_at(index);
        return event_time < edge_time(index);
    endfunction

    task automatic check_frame(int index);
        int    n, digits [8], completed, exit_edge, code, expected, sum, fire_edges [10];
        int    fire_expected, edge_index, count;
        bit    overflow, out_of_range, pass, ordinary;
        real   ideal, error;
        string detail;

        n            = 0;
        completed    = 0;
        overflow     = 1'b0;
        out_of_range = 1'b0;
        fire_edges[0]  = 1;
        fire_expected  = 1;

        // SREF: edges after edge 2 and before the event
        edge_index = 3;
        forever begin
            if (event_count > 0 && owned_after(event_times[0], edge_index, 1'b0)) break;
            n = n + 1;
            if (n == 5) begin overflow = 1'b1; break; end
            edge_index = edge_index + 1;
        end

        if (overflow) begin
            exit_edge = edge_index + 1;
        end else begin
            fire_edges[fire_expected] = edge_index;
            fire_expected = fire_expected + 1;

            // Digits: edges after the TV(k) edge and before the X2(k) event
            while (completed < 8 && !out_of_range) begin
                count = 0;
                edge_index = edge_index + 1;
                forever begin
                    if (event_count > 2 * completed + 2
                        && owned_after(event_times[2 * completed + 2], edge_index,
                                       completed == 7)) break;
                    count = count + 1;
                    if (count == 3) begin out_of_range = 1'b1; break; end
                    edge_index = edge_index + 1;
                end
                digits[completed] = out_of_range ? 2 : count;
                completed = completed + 1;
                if (completed < 8 && !out_of_range) begin
                    fire_edges[fire_expected] = edge_index;
                    fire_expected = fire_expected + 1;
                end
            end
            exit_edge = out_of_range ? edge_index + 1 : edge_index;
        end

        // Reconstruction, a missing digit standing for a register bit of 0
        if (overflow) begin
            expected = 1023;
        end else begin
            sum = 256 * (n + 1) - 1;
            for (int k = 0; k < 8; k++) begin
                int c;
                c = (k < completed) ? digits[k] : ((k % 2 == 0) ? 1 : 0);
                sum = sum - ((k % 2 == 0) ? 1 : -1) * (1 + c) * (1 << (7 - k));
            end
            expected = (sum < 0) ? 0 : (sum > 1023) ? 1023 : sum;
        end

        pass   = 1'b1;
        detail = "";
        code   = dout_at_valid;

        if (valid_count != 1 || valid_fall_count > 1) begin
            pass   = 1'b0;
            detail = {detail, $sformatf(" valids=%0d", valid_count)};
        end else if (!valid_after(exit_edge)) begin
            pass   = 1'b0;
            detail = {detail, $sformatf(" valid_at=%0.1f", (valid_rises[0] - frame_start) / PERIOD)};
        end
        if (valid_fall_count == 1 && !near(valid_falls[0] - valid_rises[0], PERIOD)) begin
            pass   = 1'b0;
            detail = {detail, " valid_width"};
        end
        if (code != expected) begin
            pass   = 1'b0;
            detail = {detail, " code"};
        end
        if (fire_count != fire_expected) begin
            pass   = 1'b0;
            detail = {detail, $sformatf(" fires=%0d/%0d", fire_count, fire_expected)};
        end else begin
            for (int i = 0; i < fire_expected; i++)
                if (!near(fire_times[i], edge_time(fire_edges[i]))) begin
                    pass   = 1'b0;
                    detail = {detail, $sformatf(" fire%0d", i)};
                end
        end
        if (protocol_errors != 0) begin
            pass   = 1'b0;
            detail = {detail, $sformatf(" protocol=%0d", protocol_errors)};
        end
        if (wake.errors != 0) begin
            pass   = 1'b0;
            detail = {detail, $sformatf(" wake=%0d%s", wake.errors, wake.notes)};
        end

        // Accuracy against 256 Iin/Iref
        ideal    = 256.0 * case_iin[index] / IREF;
        error    = code - ideal;
        ordinary = (case_kind[index] == "ordinary" || case_kind[index] == "race"
                    || case_kind[index] == "latency");
        if (ordinary && (error < -1.0 || error > 0.5)) begin
            pass   = 1'b0;
            detail = {detail, " accuracy"};
        end
        if (case_kind[index] == "overrange" && code != 1023) begin
            pass   = 1'b0;
            detail = {detail, " not_1023"};
        end

        if (!pass) failures = failures + 1;

        if (overflow) detail = {" n=5 (overflow)", detail};
        else begin
            string digit_text;
            digit_text = "";
            for (int k = 0; k < completed; k++) digit_text = {digit_text, $sformatf("%0d", digits[k])};
            detail = {$sformatf(" n=%0d c=%-8s", n, digit_text), detail};
        end

        // Distance from the placed event to the edge that it races
        if (case_probe[index] >= 0 && event_count > case_probe[index]) begin
            real gap;
            gap = edge_time(int'((event_times[case_probe[index]] - frame_start) / PERIOD))
                  - event_times[case_probe[index]];
            detail = {$sformatf(" gap=%0.6f", gap), detail};
        end

        last_exit     = exit_edge;
        last_pass     = pass;
        last_error    = error;
        last_code     = code;
        last_expected = expected;
        last_detail   = detail;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        static real ordinary_inputs [23] = '{0.0, 0.5, 1.0, 5.0, 10.0, 25.0, 50.0, 77.7, 100.0,
                                    125.0, 150.0, 200.0, 250.0, 300.0, 333.3, 375.0,
                                    400.0, 437.5, 450.0, 480.0, 490.0, 499.0, 500.0};
        static real race_deltas [5] = '{0.0, 2.0, 5.0, 10.0, 20.0};
        static int  stuck_states [7] = '{0, 1, 2, 7, 8, 15, 16};
        static real sweep_delays [2] = '{0.0, 60.0};
        static real sweep_widths [2] = '{60.0, 100.0};
        int  group;

        foreach (ordinary_inputs[i])
            add_case("ordinary", $sformatf("iin=%0.1f", ordinary_inputs[i]),
                     ordinary_inputs[i], 20.0, 80.0, 80.0, -1, 0);
        foreach (race_deltas[i])
            add_case("race", $sformatf("SREF event %0.0f ns before edge 5", race_deltas[i]),
                     sref_input(5, race_deltas[i], 20.0, 80.0, 80.0), 20.0, 80.0, 80.0, -1, 0, 0);
        foreach (race_deltas[i])
            add_case("race", $sformatf("X2(0) event %0.0f ns before edge 7", race_deltas[i]),
                     x2_input(race_deltas[i], 20.0, 80.0, 80.0), 20.0, 80.0, 80.0, -1, 0, 2);
        // An event 1 fs ahead of the edge, so that the edge is owned after it
        add_case("race", "SREF event 1 fs before edge 5", sref_input(5, 1.0e-6, 20.0, 80.0, 80.0),
                 20.0, 80.0, 80.0, -1, 0, 0);
        add_case("race", "X2(0) event 1 fs before edge 7", x2_input(1.0e-6, 20.0, 80.0, 80.0),
                 20.0, 80.0, 80.0, -1, 0, 2);
        foreach (race_deltas[i])
            add_case("race", $sformatf("SREF event %0.0f ns before edge 5, slow", race_deltas[i]),
                     sref_input(5, race_deltas[i], 60.0, 100.0, 100.0), 60.0, 100.0, 100.0, -1, 0, 0);
        foreach (race_deltas[i])
            add_case("race", $sformatf("X2(0) event %0.0f ns before edge 7, slow", race_deltas[i]),
                     x2_input(race_deltas[i], 60.0, 100.0, 100.0), 60.0, 100.0, 100.0, -1, 0, 2);
        add_case("overrange", "iin=600", 600.0, 20.0, 80.0, 80.0, -1, 0);
        add_case("overrange", "iin=1000", 1000.0, 20.0, 80.0, 80.0, -1, 0);
        add_case("overrange", "iin=2000", 2000.0, 20.0, 80.0, 80.0, -1, 0);
        foreach (stuck_states[i]) begin
            string name;
            if (stuck_states[i] == 0)          name = "SREF";
            else if (stuck_states[i] % 2 == 1) name = $sformatf("VT(%0d)", (stuck_states[i] - 1) / 2);
            else                               name = $sformatf("X2(%0d)", (stuck_states[i] - 2) / 2);
            add_case("stuck", $sformatf("no event in %s, iin=287.3", name), 287.3, 20.0, 80.0,
                     80.0, stuck_states[i], 0);
            add_case("ordinary", "iin=287.3 after it", 287.3, 20.0, 80.0, 80.0, -1, 0);
        end

        // Latency sweeps, one summary line each
        group = 1;
        foreach (sweep_delays[a]) foreach (sweep_widths[b]) foreach (sweep_widths[c]) begin
            for (int step = 0; step <= 40; step++)
                add_case("latency", "", step * 12.5, sweep_delays[a], sweep_widths[b],
                         sweep_widths[c], -1, group);
            add_case("latency", "", 375.0, sweep_delays[a], sweep_widths[b], sweep_widths[c],
                     -1, group);
            group = group + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    initial begin
        int  current, group_failures, group_frames, group_exit;
        real group_low, group_high;
        string error_text;

        // A falling edge on RST_N, not an initial 0, is what clears the event
        // and pedestal registers
        #1.0    RST_N = 1'b0;
        #1199.0 RST_N = 1'b1;

        current        = 0;
        group_failures = 0;
        group_frames   = 0;
        group_exit     = 0;
        group_low      = 1.0e9;
        group_high     = -1.0e9;

        @(posedge CLK);
        while (current <= case_total) begin
            if (current > 0) repeat (FRAME) @(posedge CLK);

            // Close the frame that has just ended
            if (current > 0) begin
                recording = 1'b0;
                check_frame(current - 1);
                if (case_group[current - 1] == 0) begin
                    if (case_kind[current - 1] == "ordinary" || case_kind[current - 1] == "race")
                        error_text = $sformatf("%6.3f", last_error);
                    else
                        error_text = "     -";
                    $display("%-9s %-44s code=%4d expected=%4d error=%s exit=%2d%s  %s",
                             case_kind[current - 1], case_label[current - 1], last_code,
                             last_expected, error_text, last_exit, last_detail,
                             last_pass ? "pass" : "FAIL");
                end else begin
                    group_frames = group_frames + 1;
                    if (!last_pass) begin
                        group_failures = group_failures + 1;
                        $display("  latency frame iin=%0.1f:%s", case_iin[current - 1], last_detail);
                    end
                    if (last_exit > group_exit) group_exit = last_exit;
                    if (last_error < group_low) group_low = last_error;
                    if (last_error > group_high) group_high = last_error;
                    if (current == case_total || case_group[current] != case_group[current - 1]) begin
                        $display("latency   delay=%0.0f width=%0.0f pedestal=%0.0f ns, %0d inputs: exit edge max=%0d (VALID at %0d.5), error %0.3f to %0.3f LSB, frame failures=%0d  %s",
                                 case_delay[current - 1], case_width[current - 1],
                                 case_pedestal[current - 1], group_frames, group_exit,
                                 group_exit, group_low, group_high, group_failures,
                                 (group_failures == 0 && group_exit <= 31) ? "pass" : "FAIL");
                        if (group_exit > 31) failures = failures + 1;
                        group_failures = 0;
                        group_frames   = 0;
                        group_exit     = 0;
                        group_low      = 1.0e9;
                        group_high     = -1.0e9;
                    end
                end
            end
            if (current == case_total) break;

            // Start the next frame at its CLEAR edge
            frame_start      = $realtime;
            iin_na           = case_iin[current];
            delay_ns         = case_delay[current];
            width_ns         = case_width[current];
            pedestal_ns      = case_pedestal[current];
            stuck_state      = case_stuck[current];
            state_index      = 0;
            event_count      = 0;
            fire_count       = 0;
            valid_count      = 0;
            valid_fall_count = 0;
            dout_at_valid    = -1;
            protocol_errors  = 0;
            recording        = 1'b1;
            current          = current + 1;
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

    // Guard for a sequencer that stops advancing
    initial begin
        #((MAX_CASES + 2) * FRAME * PERIOD);
        $display("timeout");
        $display("failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
