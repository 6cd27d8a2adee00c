// -----------------------------------------------------------------------------
// imtick_model.sv  real-number model of the imtick converter
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module imtick_model (
    input  real        IIN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [4:0] TRIM,
    output logic       GIN1,
    output logic       GIN2,
    output logic       GING,
    output logic       GRF1,
    output logic       GRF2,
    output logic       GRFG,
    output logic       RST1,
    output logic       RST2,
    output logic       DIR,
    output logic       EN,
    output logic       ARM,
    output logic       FIRE,
    output logic [9:0] DOUT,
    output logic       VALID,
    output logic       EVENT,
    output logic       PEDESTAL
);

    localparam int  TRIM_CODES = 32;
    localparam int  BOW_POINTS   = 8;
    localparam int  REARM_POINTS = 4;
    localparam int  KEYS         = 2 + TRIM_CODES + 3 + 5 + 3 + 6 + 2 * BOW_POINTS + 2 * REARM_POINTS + 1;
    localparam real NS         = 1.0e9;
    localparam real HORIZON    = 100.0e-6;

    // -------------------------------------------------------------------------
    // Control logic
    // -------------------------------------------------------------------------

    // The logic drives the complement of each gate into a kit inverter on
    // VDDA, which the model takes as ideal. GIN2 is tied off at the core.
    logic gin1_n, ging_n, grf1_n, grf2_n, grfg_n, rst1_n, rst2_n, dir_n, en_n, arm_n, fire_n;

    imtick_control control (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EVENT    (EVENT),
        .PEDESTAL (PEDESTAL),
        .GIN1_N   (gin1_n),
        .GING_N   (ging_n),
        .GRF1_N   (grf1_n),
        .GRF2_N   (grf2_n),
        .GRFG_N   (grfg_n),
        .RST1_N   (rst1_n),
        .RST2_N   (rst2_n),
        .DIR_N    (dir_n),
        .EN_N     (en_n),
        .ARM_N    (arm_n),
        .FIRE_N   (fire_n),
        .DOUT     (DOUT),
        .VALID    (VALID)
    );

    assign {GIN1, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE}
         = ~{gin1_n, ging_n, grf1_n, grf2_n, grfg_n, rst1_n, rst2_n, dir_n, en_n, arm_n, fire_n};
    assign GIN2 = 1'b1;

    // -------------------------------------------------------------------------
    // Parameters, SI units
    // -------------------------------------------------------------------------

    real c1, c2;
    real iref [TRIM_CODES];
    real iin_gain, iin_slope, iref_slope;
    real comp_delay_0, comp_delay_1, comp_offset_0, comp_offset_1, comp_delay_slope;
    real oneshot_width, pedestal_width, logic_delay;
    real inj_iin, inj_iref, leak, leak_slope, held_leak, ramp_leak;
    real bow_level [BOW_POINTS];
    real bow_step  [BOW_POINTS];
    real rearm_level [REARM_POINTS];
    real rearm_step  [REARM_POINTS];
    real reset_level;

    string key_name [KEYS];
    real   key_value [KEYS];
    bit    ready = 1'b0;

    function automatic void name_keys();
        int index;
        index = 0;
        key_name[index++] = "c1";
        key_name[index++] = "c2";
        for (int code = 0; code < TRIM_CODES; code++) key_name[index++] = $sformatf("iref_%0d", code);
        key_name[index++] = "iin_gain";
        key_name[index++] = "iin_slope";
        key_name[index++] = "iref_slope";
        key_name[index++] = "comp_delay_0";
        key_name[index++] = "comp_delay_1";
        key_name[index++] = "comp_offset_0";
        key_name[index++] = "comp_offset_1";
        key_name[index++] = "comp_delay_slope";
        key_name[index++] = "oneshot_width";
        key_name[index++] = "pedestal_width";
        key_name[index++] = "logic_delay";
        key_name[index++] = "inj_iin";
        key_name[index++] = "inj_iref";
        key_name[index++] = "leak";
        key_name[index++] = "leak_slope";
        key_name[index++] = "held_leak";
        key_name[index++] = "ramp_leak";
        for (int point = 0; point < BOW_POINTS; point++) key_name[index++] = $sformatf("bow_level_%0d", point);
        for (int point = 0; point < BOW_POINTS; point++) key_name[index++] = $sformatf("bow_step_%0d", point);
        for (int point = 0; point < REARM_POINTS; point++)
            key_name[index++] = $sformatf("rearm_level_%0d", point);
        for (int point = 0; point < REARM_POINTS; point++)
            key_name[index++] = $sformatf("rearm_step_%0d", point);
        key_name[index++] = "reset_level";
    endfunction

    function automatic real key(string name);
        for (int index = 0; index < KEYS; index++)
            if (key_name[index] == name) return key_value[index];
        $fatal(1, "imtick_model: error: no parameter key %s", name);
        return 0.0;
    endfunction

    // Character codes, because Icarus reads "\r" as a plain r
    function automatic bit is_space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Up to three words of a line into line_words, ending at a word that
    // begins with #
    string line_words [3];

    function automatic int split_words(string line);
        int count, start;
        count = 0;
        start = -1;
        foreach (line_words[index]) line_words[index] = "";
        for (int position = 0; position <= line.len(); position++) begin
            if (position == line.len() || is_space(line[position])) begin
                if (start >= 0) begin
                    if (line[start] == "#") return count;
                    if (count < 3) line_words[count] = line.substr(start, position - 1);
                    count++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = position;
            end
        end
        return count;
    endfunction

    // A plain decimal number with an optional exponent, and nothing after it
    function automatic bit is_number(string text);
        int position, digits, exponent_digits;
        position = 0;
        digits   = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            exponent_digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return position == text.len();
    endfunction

    // Every key must appear exactly once, and a line that is not a known key
    // and one number stops the run.
    task automatic load_parameters();
        string path, line, text;
        real   value;
        int    file, count, number, found;
        bit    seen [KEYS];

        name_keys();
        foreach (seen[index]) seen[index] = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "imtick_model: error: no parameter file given (+params=FILE)");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "imtick_model: error: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            count = split_words(line);
            if (count == 0) continue;
            text = line_words[1];
            if (count == 2 && is_number(text)) value = text.atoreal();
            if (count != 2 || !is_number(text) || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "imtick_model: error: %s line %0d is not a name and a number: %s",
                       path, number, line);
            found = -1;
            for (int index = 0; index < KEYS; index++) if (key_name[index] == line_words[0]) found = index;
            if (found < 0)
                $fatal(1, "imtick_model: error: %s line %0d has an unknown key %s", path, number, line_words[0]);
            if (seen[found])
                $fatal(1, "imtick_model: error: %s line %0d repeats key %s", path, number, line_words[0]);
            seen[found]      = 1'b1;
            key_value[found] = value;
        end
        $fclose(file);
        foreach (seen[index])
            if (!seen[index]) $fatal(1, "imtick_model: error: %s has no key %s", path, key_name[index]);

        c1               = key("c1");
        c2               = key("c2");
        for (int code = 0; code < TRIM_CODES; code++) iref[code] = key($sformatf("iref_%0d", code));
        iin_gain         = key("iin_gain");
        iin_slope        = key("iin_slope");
        iref_slope       = key("iref_slope");
        comp_delay_0     = key("comp_delay_0");
        comp_delay_1     = key("comp_delay_1");
        comp_offset_0    = key("comp_offset_0");
        comp_offset_1    = key("comp_offset_1");
        comp_delay_slope = key("comp_delay_slope");
        oneshot_width    = key("oneshot_width");
        pedestal_width   = key("pedestal_width");
        logic_delay      = key("logic_delay");
        inj_iin          = key("inj_iin");
        inj_iref         = key("inj_iref");
        leak             = key("leak");
        leak_slope       = key("leak_slope");
        held_leak        = key("held_leak");
        ramp_leak        = key("ramp_leak");
        for (int point = 0; point < BOW_POINTS; point++) begin
            bow_level[point] = key($sformatf("bow_level_%0d", point));
            bow_step[point]  = key($sformatf("bow_step_%0d", point));
        end
        for (int point = 0; point < REARM_POINTS; point++) begin
            rearm_level[point] = key($sformatf("rearm_level_%0d", point));
            rearm_step[point]  = key($sformatf("rearm_step_%0d", point));
        end
        reset_level      = key("reset_level");

        // Values outside the physics
        if (!(c1 > 0.0 && c2 > 0.0)) $fatal(1, "imtick_model: error: c1 and c2 must be positive");
        foreach (iref[code])
            if (!(iref[code] > 0.0)) $fatal(1, "imtick_model: error: iref_%0d must be positive", code);
        if (!(oneshot_width > 0.0 && pedestal_width > 0.0))
            $fatal(1, "imtick_model: error: oneshot_width and pedestal_width must be positive");
        if (comp_delay_0 < 0.0 || comp_delay_1 < 0.0 || logic_delay < 0.0)
            $fatal(1, "imtick_model: error: delays must not be negative");
        for (int point = 1; point < BOW_POINTS; point++)
            if (!(bow_level[point] > bow_level[point - 1]))
                $fatal(1, "imtick_model: error: bow levels must rise from bow_level_0 to bow_level_%0d",
                       BOW_POINTS - 1);
        for (int point = 1; point < REARM_POINTS; point++)
            if (!(rearm_level[point] > rearm_level[point - 1]))
                $fatal(1, "imtick_model: error: rearm levels must rise from rearm_level_0 to rearm_level_%0d",
                       REARM_POINTS - 1);
    endtask

    // -------------------------------------------------------------------------
    // Test hooks
    // -------------------------------------------------------------------------

    // A testbench may assign or force these. comparator_stuck keeps the
    // comparator from tripping, so an armed state lasts until the logic ends
    // it. event_shift (s) is added to the delay of every crossing while set.
    bit  comparator_stuck = 1'b0;
    real event_shift      = 0.0;

    // -------------------------------------------------------------------------
    // Gates as the core sees them
    // -------------------------------------------------------------------------

    // Every logic output reaches the core logic_delay after it changes, as a
    // transport delay, so a pulse shorter than the delay still arrives. The
    // delay line is a queue because Verilator evaluates the right-hand side
    // of an intra-assignment delay when the delay ends, which let a clock
    // edge 1.6 ns after an event reach the core with the event.
    logic [11:0] gates, gates_late;
    logic [11:0] gates_pending [$];
    real         gates_due [$];
    event        gates_queued;
    logic        gin1_late, gin2_late, grf1_late, grf2_late, rst1_late, rst2_late;
    logic        dir_late, en_late, arm_late;
    wire         fire_late;

    assign gates     = {GIN1, GIN2, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE};
    assign fire_late = gates_late[0];

    initial gates_late = 'x;

    always @(gates) begin
        gates_pending.push_back(gates);
        gates_due.push_back($realtime + logic_delay * NS);
        -> gates_queued;
    end

    always begin
        if (gates_due.size() == 0) begin
            @(gates_queued);
        end else begin
            if (gates_due[0] > $realtime) #(gates_due[0] - $realtime);
            gates_late = gates_pending.pop_front();
            void'(gates_due.pop_front());
        end
    end

    // -------------------------------------------------------------------------
    // Capacitor pair
    // -------------------------------------------------------------------------

    // Index 0 is C1 and index 1 is C2. Each capacitor takes base + slope V
    // from its branches, so its charge follows an exponential between updates.
    real charge [2]        = '{0.0, 0.0};
    real base_current [2]  = '{0.0, 0.0};
    real slope_current [2] = '{0.0, 0.0};
    bit  [1:0] in_reset    = 2'b11;
    real last_update       = 0.0;

    bit  [1:0] iin_on  = 2'b00;
    bit  [1:0] iref_on = 2'b00;
    bit  [1:0] ramped  = 2'b00;
    bit  awake       = 1'b0;
    bit  armed       = 1'b0;

    function automatic real capacitance(int index);
        return (index == 0) ? c1 : c2;
    endfunction

    // dQ/dt = base + slope Q / C, solved in closed form over dt
    function automatic real charge_after(int index, real dt);
        real rate, x, growth;
        if (in_reset[index]) return capacitance(index) * reset_level;
        rate = slope_current[index] / capacitance(index);
        x    = rate * dt;
        if (x < 1.0e-6 && x > -1.0e-6) growth = dt * (1.0 + x / 2.0 + x * x / 6.0);
        else                           growth = ($exp(x) - 1.0) / rate;
        return charge[index] + (base_current[index] + rate * charge[index]) * growth;
    endfunction

    function automatic real voltage_after(int index, real dt);
        return charge_after(index, dt) / capacitance(index);
    endfunction

    function automatic real slew_after(int index, real dt);
        if (in_reset[index]) return 0.0;
        return (base_current[index] + slope_current[index] * voltage_after(index, dt))
               / capacitance(index);
    endfunction

    // Linear in the table, held at its end values outside it
    function automatic real table_step(real level, bit rearmed);
        real fraction, low_level, high_level, low_step, high_step;
        int  points;
        points = rearmed ? REARM_POINTS : BOW_POINTS;
        if (level <= (rearmed ? rearm_level[0] : bow_level[0])) return rearmed ? rearm_step[0] : bow_step[0];
        for (int point = 1; point < points; point++) begin
            high_level = rearmed ? rearm_level[point] : bow_level[point];
            if (level <= high_level) begin
                low_level = rearmed ? rearm_level[point - 1] : bow_level[point - 1];
                low_step  = rearmed ? rearm_step[point - 1] : bow_step[point - 1];
                high_step = rearmed ? rearm_step[point] : bow_step[point];
                fraction  = (level - low_level) / (high_level - low_level);
                return low_step + fraction * (high_step - low_step);
            end
        end
        return rearmed ? rearm_step[REARM_POINTS - 1] : bow_step[BOW_POINTS - 1];
    endfunction

    // -------------------------------------------------------------------------
    // Comparator crossing
    // -------------------------------------------------------------------------

    // Time from now until the ramping input passes the held one by offset,
    // or -1 when that does not happen within the horizon. Newton steps are
    // kept inside a bracket, so a curved ramp still converges.
    function automatic real crossing_time(int ramp, int held, real offset);
        real gap, low, high, guess, next, slew;
        gap = voltage_after(ramp, 0.0) - voltage_after(held, 0.0) - offset;
        if (gap >= 0.0) return 0.0;

        // Bracket
        slew  = slew_after(ramp, 0.0) - slew_after(held, 0.0);
        guess = (slew > 0.0) ? -gap / slew : HORIZON;
        if (guess > HORIZON) guess = HORIZON;
        low   = 0.0;
        high  = guess * (1.0 + 1.0e-9) + 1.0e-15;
        while (voltage_after(ramp, high) - voltage_after(held, high) - offset < 0.0) begin
            if (high >= HORIZON) return -1.0;
            low  = high;
            high = (2.0 * high > HORIZON) ? HORIZON : 2.0 * high;
        end
        if (guess <= low || guess >= high) guess = 0.5 * (low + high);

        // Newton inside the bracket
        for (int iteration = 0; iteration < 100; iteration++) begin
            gap = voltage_after(ramp, guess) - voltage_after(held, guess) - offset;
            if (gap >= 0.0) high = guess;
            else            low  = guess;
            slew = slew_after(ramp, guess) - slew_after(held, guess);
            next = (slew > 0.0) ? guess - gap / slew : -1.0;
            if (next > 0.0 && next - guess < 1.0e-17 && guess - next < 1.0e-17)
                return (gap >= 0.0) ? guess : next;
            if (next <= low || next >= high) next = 0.5 * (low + high);
            if (high - low < 1.0e-17) break;
            guess = next;
        end
        return high;
    endfunction

    // -------------------------------------------------------------------------
    // Core update
    // -------------------------------------------------------------------------

    int  core_generation  = 0;
    int  latch_generation = 0;
    bit  tripped          = 1'b0;
    bit  latch_busy       = 1'b0;
    bit  pedestal_busy    = 1'b0;

    function automatic real reference_current();
        if ($isunknown(TRIM)) return 0.0;
        return iref[TRIM];
    endfunction

    task automatic update_core();
        real now, reference, held_level;
        bit  [1:0] reset_now, iin_now, iref_now;
        int  held;

        if (!ready) return;
        now = $realtime / NS;

        // Read once here rather than through continuous assignments, which
        // could lag the change that called this task.
        {gin1_late, gin2_late, grf1_late, grf2_late, rst1_late, rst2_late, dir_late, en_late, arm_late}
            = {gates_late[11:10], gates_late[8:7], gates_late[5:1]};

        // Charge up to now
        for (int index = 0; index < 2; index++) charge[index] = charge_after(index, now - last_update);
        last_update = now;

        reset_now = {rst2_late === 1'b1, rst1_late === 1'b1};
        iin_now   = {gin2_late === 1'b0, gin1_late === 1'b0};
        iref_now  = {grf2_late === 1'b0, grf1_late === 1'b0};
        reference = reference_current();
        if ((iref_now[0] || iref_now[1]) && $isunknown(TRIM))
            $fatal(1, "imtick_model: error: Iref is steered into a capacitor with TRIM unknown");

        // Resets and injection
        for (int index = 0; index < 2; index++) begin
            in_reset[index] = reset_now[index];
            if (in_reset[index]) begin
                charge[index] = capacitance(index) * reset_level;
                ramped[index] = 1'b0;
            end else begin
                if (iin_on[index] && !iin_now[index])   charge[index] += inj_iin;
                if (iref_on[index] && !iref_now[index]) charge[index] += inj_iref;
            end
        end
        iin_on  = iin_now;
        iref_on = iref_now;

        // Wake and arm. The preamp draws its input currents while EN is high.
        // The held input takes its step as ARM rises, from the level it holds
        // then, and not at the wake, because C1 keeps charging awake after the
        // SIN pedestal and the fit's tables replay each sequence up to the
        // arm. An input that ramped in the last comparison and has not been
        // reset since takes the rearm table.
        held  = (dir_late === 1'b1) ? 1 : 0;
        awake = (en_late === 1'b1);
        if (arm_late === 1'b1 && !armed) begin
            armed = 1'b1;
            if (!in_reset[held]) begin
                held_level = charge[held] / capacitance(held);
                charge[held] += capacitance(held) * table_step(held_level, ramped[held]);
            end
            ramped[held]     = 1'b0;
            ramped[1 - held] = !in_reset[1 - held];
        end else if (arm_late !== 1'b1) begin
            armed = 1'b0;
            if (tripped) latch_generation++;
            tripped = 1'b0;
        end

        // Branch currents and leakage
        for (int index = 0; index < 2; index++) begin
            base_current[index]  = 0.0;
            slope_current[index] = 0.0;
            if (in_reset[index]) continue;
            if (iin_now[index]) begin
                base_current[index]  += iin_gain * IIN;
                slope_current[index] += iin_gain * IIN * iin_slope;
            end
            if (iref_now[index]) begin
                base_current[index]  += reference;
                slope_current[index] += reference * iref_slope;
            end
            base_current[index]  -= leak;
            slope_current[index] -= leak_slope;
            if (awake) base_current[index] -= (index == held) ? held_leak : ramp_leak;
        end

        // Next crossing
        core_generation++;
        if (armed && !tripped && !comparator_stuck) begin
            real wait_time;
            wait_time = crossing_time(1 - held, held, (held == 1) ? comp_offset_1 : comp_offset_0);
            if (wait_time >= 0.0) begin
                fork
                    trip_after(core_generation, wait_time * NS);
                join_none
            end
        end
    endtask

    task automatic trip_after(int generation, real wait_ns);
        real delay, level;
        #(wait_ns);
        if (generation != core_generation || tripped) return;
        tripped = 1'b1;
        level   = voltage_after(dir_late === 1'b1 ? 1 : 0, $realtime / NS - last_update);
        delay   = ((dir_late === 1'b1) ? comp_delay_1 : comp_delay_0) + comp_delay_slope * level
                  + event_shift;
        if (delay < 0.0) delay = 0.0;
        fork
            latch_after(latch_generation, delay * NS);
        join_none
    endtask

    // -------------------------------------------------------------------------
    // One-shots
    // -------------------------------------------------------------------------

    // The whole crossing delay sits ahead of the latch output, so a latch that
    // is disarmed within it gives no pulse.
    task automatic latch_after(int generation, real delay_ns);
        #(delay_ns);
        if (generation != latch_generation || latch_busy) return;
        latch_busy = 1'b1;
        EVENT      = 1'b1;
        #(oneshot_width * NS);
        EVENT      = 1'b0;
        latch_busy = 1'b0;
    endtask

    task automatic pedestal_pulse();
        pedestal_busy = 1'b1;
        PEDESTAL      = 1'b1;
        #(pedestal_width * NS);
        PEDESTAL      = 1'b0;
        pedestal_busy = 1'b0;
    endtask

    always @(posedge fire_late) begin
        if (ready && !pedestal_busy) begin
            fork
                pedestal_pulse();
            join_none
        end
    end

    // -------------------------------------------------------------------------
    // Start-up
    // -------------------------------------------------------------------------

    initial begin
        EVENT    = 1'b0;
        PEDESTAL = 1'b0;
        load_parameters();
        ready = 1'b1;
        update_core();
    end

    always @(gates_late or IIN or TRIM or comparator_stuck) update_core();

endmodule
