// -----------------------------------------------------------------------------
// reset_stand_in.sv  control logic with eleven unreset outputs
// -----------------------------------------------------------------------------

// Known answer for the reset test: DIR toggles from an unknown start and
// DOUT is never reset, so 11 output bits stay unknown.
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

    logic [5:0] count;
    logic       direction;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            count <= 6'd0;
            VALID <= 1'b0;
        end else begin
            count <= (count == 6'd36) ? 6'd0 : count + 6'd1;
            VALID <= (count == 6'd30);
        end
    end

    always_ff @(posedge EVENT) direction <= ~direction;

    always_ff @(posedge CLK) if (VALID) DOUT <= DOUT + 10'd1;

    assign GIN1_N = 1'b0;
    assign GING_N = 1'b1;
    assign GRF1_N = 1'b0;
    assign GRF2_N = 1'b0;
    assign GRFG_N = 1'b1;
    assign RST1_N = RST_N & (count != 6'd0);
    assign RST2_N = RST_N & (count != 6'd0);
    assign EN_N   = ~(RST_N & (count == 6'd4));
    assign ARM_N  = EN_N;
    assign FIRE_N = ~(RST_N & (count == 6'd2) & CLK);
    assign DIR_N  = ~direction;

endmodule
