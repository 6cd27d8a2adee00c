// -----------------------------------------------------------------------------
// imtick_frames_tb.sv  converts a list of inputs frame after frame
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module imtick_frames_tb;

    localparam real PERIOD = 1000.0;
    localparam int  FRAME  = 37;

    real        IIN   = 0.0;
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

    // -------------------------------------------------------------------------
    // VALID record
    // -------------------------------------------------------------------------

    real valid_time  = 0.0;
    int  valid_count = 0;
    int  valid_code  = -1;

    // DOUT and VALID are loaded by the same edge, so DOUT is read 1 ns later
    always @(posedge VALID) begin
        valid_count = valid_count + 1;
        if (valid_count == 1) begin
            valid_time = $realtime;
            #1.0 valid_code = $isunknown(DOUT) ? -1 : int'(DOUT);
        end
    end

    // -------------------------------------------------------------------------
    // Frames
    // -------------------------------------------------------------------------

    initial begin
        string path;
        int    file, count, frame, trim_code;
        real   current, clear_time;

        if (!$value$plusargs("frames=%s", path)) $fatal(1, "imtick_frames_tb: error: no +frames=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "imtick_frames_tb: error: cannot open %s", path);

        // A falling edge on RST_N, not an initial 0, clears the event registers
        #1.0    RST_N = 1'b0;
        #1199.0 RST_N = 1'b1;
        @(posedge CLK);

        frame = 0;
        forever begin
            count = $fscanf(file, "%f %d\n", current, trim_code);
            if (count <= 0) break;
            if (count != 2 || trim_code < 0 || trim_code > 31)
                $fatal(1, "imtick_frames_tb: error: frame line %0d is not a current and a trim code",
                       frame + 1);

            // CLEAR edge of this frame
            clear_time  = $realtime;
            IIN         = current;
            TRIM        = 5'(trim_code);
            valid_count = 0;
            valid_code  = -1;
            repeat (FRAME) @(posedge CLK);

            $display("frame %0d code %0d valid_after %0.6f valids %0d", frame, valid_code,
                     valid_time - clear_time, valid_count);
            frame = frame + 1;
        end
        $fclose(file);
        $display("frames = %0d", frame);
        $finish(0);
    end

endmodule
