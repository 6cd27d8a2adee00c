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

    assign GIN1 = 1'b1;
    assign GIN2 = 1'b1;
    assign GING = 1'b0;
    assign GRF1 = 1'b1;
    assign GRF2 = 1'b1;
    assign GRFG = 1'b0;
    assign RST1 = ~RST_N | (count == 6'd0);
    assign RST2 = ~RST_N | (count == 6'd0);
    assign EN   = RST_N & (count == 6'd4);
    assign ARM  = EN;
    assign FIRE = RST_N & (count == 6'd2) & CLK;
    assign DIR  = direction;

endmodule
