// -----------------------------------------------------------------------------
// imtick_control_reset_tb.sv  unknown outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module imtick_control_reset_tb;

    localparam real PERIOD   = 1000.0;
    localparam int  OUTPUTS  = 22;
    localparam int  FRAMES   = 3;
    localparam int  FRAME    = 37;

    // Every input and register is left unknown, as 4-state logic starts
    logic       CLK, RST_N, EVENT, PEDESTAL;
    logic       GIN1_N, GING_N, GRF1_N, GRF2_N, GRFG_N, RST1_N, RST2_N, DIR_N, EN_N, ARM_N, FIRE_N;
    logic [9:0] DOUT;
    logic       VALID;

    imtick_control dut (.*);

    logic [OUTPUTS-1:0] outputs;
    assign outputs = {GIN1_N, GING_N, GRF1_N, GRF2_N, GRFG_N, RST1_N, RST2_N, DIR_N, EN_N, ARM_N, FIRE_N,
                      DOUT, VALID};

    string names [OUTPUTS] = '{"GIN1_N", "GING_N", "GRF1_N", "GRF2_N", "GRFG_N", "RST1_N", "RST2_N",
                               "DIR_N", "EN_N", "ARM_N", "FIRE_N", "DOUT9", "DOUT8", "DOUT7",
                               "DOUT6", "DOUT5", "DOUT4", "DOUT3", "DOUT2", "DOUT1", "DOUT0",
                               "VALID"};

    // -------------------------------------------------------------------------
    // Unknown output record
    // -------------------------------------------------------------------------

    logic [OUTPUTS-1:0] unknown_seen = '0;
    bit                 watching     = 1'b0;
    int                 valid_pulses = 0;

    function automatic int unknown_count(logic [OUTPUTS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample();
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
    endtask

    // Sampled 1 ps after every change, once zero-delay updates have settled,
    // and at every clock edge
    always @(outputs) begin
        #0.001;
        if (watching) sample();
    end

    always @(CLK) if (watching) sample();

    always @(posedge VALID) if (watching) valid_pulses++;

    // -------------------------------------------------------------------------
    // Comparator and pedestal stand-ins
    // -------------------------------------------------------------------------

    // Each armed state ends 300 ns after ARM rises (ARM_N falls), so that
    // frames run through every state once reset is released
    bit stimulus = 1'b0;

    always @(negedge ARM_N) if (stimulus) begin
        #300.0;
        if (ARM_N === 1'b0) begin
            EVENT = 1'b1;
            #80.0 EVENT = 1'b0;
        end
    end

    always @(negedge FIRE_N) if (stimulus) begin
        #1.0  PEDESTAL = 1'b1;
        #80.0 PEDESTAL = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        #10.0;
        $display("unknown_before_reset = %0d", unknown_count(outputs));

        // Reset asserted while CLK, EVENT and PEDESTAL are still unknown
        #90.0 RST_N = 1'b0;
        #1.0  watching = 1'b1;
        sample();

        // Inputs become known under reset, and the clock runs two cycles
        #400.0 {CLK, EVENT, PEDESTAL} = 3'b000;
        repeat (4) #(PERIOD / 2.0) CLK = ~CLK;

        // Release between clock edges, then free-running frames
        #(PERIOD / 4.0) RST_N = 1'b1;
        stimulus = 1'b1;
        #(PERIOD / 4.0);
        repeat (2 * FRAMES * FRAME + 4) #(PERIOD / 2.0) CLK = ~CLK;

        sample();
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown_seen[i]) $display("unknown after reset: %s", names[OUTPUTS - 1 - i]);
        $display("valid_pulses = %0d", valid_pulses);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish(0);
    end

endmodule
