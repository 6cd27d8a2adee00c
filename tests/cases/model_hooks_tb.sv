// -----------------------------------------------------------------------------
// model_hooks_tb.sv  stuck comparator and shifted event on the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_hooks_tb;

    localparam real PERIOD = 1000.0;
    localparam int  FRAME  = 37;

    real        IIN   = 187.5e-9;
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic [4:0] TRIM  = 5'd16;
    logic       GIN1, GIN2, GING, GRF1, GRF2, GRFG, RST1, RST2, DIR, EN, ARM, FIRE;
    logic [9:0] DOUT;
    logic       VALID, EVENT, PEDESTAL;

    imtick_model dut (
        .IIN      (IIN),
        .CLK      (CLK),
        .RST_N    (RST_N),
        .TRIM     (TRIM),
        .GIN1     (GIN1),
        .GIN2     (GIN2),
        .GING     (GING),
        .GRF1     (GRF1),
        .GRF2     (GRF2),
        .GRFG     (GRFG),
        .RST1     (RST1),
        .RST2     (RST2),
        .DIR      (DIR),
        .EN       (EN),
        .ARM      (ARM),
        .FIRE     (FIRE),
        .DOUT     (DOUT),
        .VALID    (VALID),
        .EVENT    (EVENT),
        .PEDESTAL (PEDESTAL)
    );

    always #(PERIOD / 2.0) CLK = ~CLK;

    int events     = 0;
    int frame_code = -1;

    always @(negedge EVENT) events = events + 1;
    always @(posedge VALID) #1.0 frame_code = int'(DOUT);

    // One frame from its CLEAR edge
    task automatic frame(string label);
        events     = 0;
        frame_code = -1;
        repeat (FRAME) @(posedge CLK);
        $display("%s code %0d events %0d", label, frame_code, events);
    endtask

    initial begin
        #1.0    RST_N = 1'b0;
        #1199.0 RST_N = 1'b1;
        @(posedge CLK);

        frame("plain");

        // Comparator held in SREF for a whole frame. A released variable
        // keeps its forced value, so it is assigned back.
        force dut.comparator_stuck = 1'b1;
        frame("stuck");
        release dut.comparator_stuck;
        dut.comparator_stuck = 1'b0;

        // The SREF event alone moved 100 ns late
        dut.event_shift = 100.0e-9;
        fork
            begin
                @(posedge EVENT);
                dut.event_shift = 0.0;
            end
        join_none
        frame("shifted");

        frame("plain");
        $finish(0);
    end

endmodule
