// -----------------------------------------------------------------------------
// imtick_control_cosim.sv  imtick_control with packed ports for d_cosim
// -----------------------------------------------------------------------------

// The vlnggen build lists ports in an order of its own, so d_cosim sees one
// input vector and one output vector. Index 0 of each d_cosim port list is
// the most significant bit.
module imtick_control_cosim (
    input  logic [3:0]  inputs,
    output logic [21:0] outputs
);

    imtick_control control (
        .CLK      (inputs[3]),
        .RST_N    (inputs[2]),
        .EVENT    (inputs[1]),
        .PEDESTAL (inputs[0]),
        .GIN1     (outputs[21]),
        .GIN2     (outputs[20]),
        .GING     (outputs[19]),
        .GRF1     (outputs[18]),
        .GRF2     (outputs[17]),
        .GRFG     (outputs[16]),
        .RST1     (outputs[15]),
        .RST2     (outputs[14]),
        .DIR      (outputs[13]),
        .EN       (outputs[12]),
        .FIRE     (outputs[11]),
        .DOUT     (outputs[10:1]),
        .VALID    (outputs[0])
    );

endmodule
