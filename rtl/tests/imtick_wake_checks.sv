// -----------------------------------------------------------------------------
// imtick_wake_checks.sv  comparator wake and latch-arm checks
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module imtick_wake_checks #(
    parameter real PERIOD = 1000.0,
    parameter real TIE    = 1.0e-6
) (
    input logic CLK,
    input logic EVENT,
    input logic PEDESTAL,
    input logic RST1,
    input logic RST2,
    input logic DIR,
    input logic EN,
    input logic ARM,
    input real  frame_start,
    input bit   recording
);

    // Failures of the present frame, cleared at its CLEAR edge
    int    errors = 0;
    string notes  = "";

    int  events           = 0;
    real event_fall       = -1.0;
    real pedestal_rise    = -1.0;
    real pedestal_fall    = -1.0;
    real sin_pedestal_end = -1.0;
    real en_rise          = -1.0;

    function automatic bit near(real a, real b);
        return (a - b < TIE) && (b - a < TIE);
    endfunction

    function automatic bit on_clock_edge(real moment);
        real offset;
        offset = (moment - frame_start) - PERIOD * $floor((moment - frame_start) / PERIOD + 0.5);
        return offset < TIE && offset > -TIE;
    endfunction

    function automatic void fail(string what, real moment);
        errors++;
        notes = {notes, $sformatf(" %s@%0.3f", what, moment - frame_start)};
    endfunction

    // -------------------------------------------------------------------------
    // Frame record
    // -------------------------------------------------------------------------

    // events counts the falling edges of EVENT: 0 in SIN and SREF, odd in TV
    // and VT, even in X2
    always @(frame_start) begin
        errors           = 0;
        notes            = "";
        events           = 0;
        event_fall       = -1.0;
        pedestal_rise    = -1.0;
        pedestal_fall    = -1.0;
        sin_pedestal_end = -1.0;
        en_rise          = -1.0;
    end

    always @(negedge EVENT) begin
        event_fall = $realtime;
        events++;
    end

    always @(posedge PEDESTAL) pedestal_rise = $realtime;

    always @(negedge PEDESTAL) begin
        pedestal_fall = $realtime;
        if (sin_pedestal_end < 0.0 && events == 0 && $realtime > frame_start + PERIOD - TIE)
            sin_pedestal_end = $realtime;
    end

    // -------------------------------------------------------------------------
    // Levels
    // -------------------------------------------------------------------------

    // Checked 1 ps after each change, once zero-delay updates have settled
    always @(EVENT or EN or ARM) begin
        #0.001;
        if (recording) begin
            if (ARM === 1'b1 && EN !== 1'b1) fail("ARM_without_EN", $realtime);
            if (EVENT === 1'b1 && (EN !== 1'b0 || ARM !== 1'b0)) fail("awake_in_EVENT", $realtime);
        end
    end

    always @(DIR) if (recording && ARM !== 1'b0) fail("DIR_moved_armed", $realtime);

    // A release at the end of an event pulse meets the wake of X2 in the same
    // time step, which counts as released asleep. EN high from any earlier
    // time does not.
    task automatic check_release(string name);
        real moment;
        moment = $realtime;
        #0.001;
        if (recording && EN === 1'b1 && en_rise < moment - TIE) fail({name, "_released_awake"}, moment);
    endtask

    always @(negedge RST1) check_release("RST1");
    always @(negedge RST2) check_release("RST2");

    // -------------------------------------------------------------------------
    // Edges
    // -------------------------------------------------------------------------

    // EN rises at the end of the SIN pedestal, at the TV edge (the first
    // clock edge after the SREF or X2 event, or the edge that it races), and
    // as the VT pulse ends, where X2 begins
    always @(posedge EN) begin
        real moment;
        moment  = $realtime;
        en_rise = moment;
        #0.001;
        if (recording) begin
            if (events == 0) begin
                if (!(sin_pedestal_end >= 0.0 && near(moment, sin_pedestal_end)))
                    fail("EN_rise_not_at_SIN_pedestal_end", moment);
            end else if (events % 2 == 1) begin
                if (!(on_clock_edge(moment) && moment > event_fall - TIE
                      && moment - event_fall < PERIOD + TIE))
                    fail("EN_rise_not_at_TV_edge", moment);
            end else if (!near(moment, event_fall)) begin
                fail("EN_rise_not_at_X2_start", moment);
            end
        end
    end

    // ARM rises at the SREF edge, at the end of the TV pedestal, and as the VT
    // pulse ends. In SREF EN must have risen at the end of the SIN pedestal,
    // and in VT at the TV edge, at least the pedestal width earlier.
    always @(posedge ARM) begin
        real moment;
        moment = $realtime;
        #0.001;
        if (recording) begin
            if (events == 0) begin
                if (!near(moment, frame_start + 2.0 * PERIOD))
                    fail("ARM_rise_not_at_SREF_edge", moment);
                if (!(sin_pedestal_end >= 0.0 && near(en_rise, sin_pedestal_end)))
                    fail("SREF_wake_not_at_SIN_pedestal_end", moment);
            end else if (events % 2 == 1) begin
                if (!near(moment, pedestal_fall))
                    fail("ARM_rise_not_at_TV_pedestal_end", moment);
                if (!(on_clock_edge(en_rise) && en_rise > event_fall - TIE))
                    fail("VT_wake_not_at_TV_edge", moment);
                if (moment - en_rise < pedestal_fall - pedestal_rise - TIE)
                    fail("VT_wake_short_of_pedestal", moment);
            end else if (!near(moment, event_fall)) begin
                fail("ARM_rise_not_at_X2_start", moment);
            end
        end
    end

endmodule
