// -----------------------------------------------------------------------------
// imtick_control_cosim.sv  imtick_control with packed ports for d_cosim
// -----------------------------------------------------------------------------

// The vlnggen build lists ports in an order of its own, so d_cosim sees one
// input vector and one output vector. Index 0 of each d_cosim port list is
// the most significant bit.
module imtick_control_cosim (
    input  logic [3:0]  inputs,
    output logic [22:0] outputs
);

    imtick_control control (
        .CLK      (inputs[3]),
        .RST_N    (inputs[2]),
        .EVENT    (inputs[1]),
        .PEDESTAL (inputs[0]),
        .GIN1     (outputs[22]),
        .GIN2     (outputs[21]),
        .GING     (outputs[20]),
        .GRF1     (outputs[19]),
        .GRF2     (outputs[18]),
        .GRFG     (outputs[17]),
        .RST1     (outputs[16]),
        .RST2     (outputs[15]),
        .DIR      (outputs[14]),
        .EN       (outputs[13]),
        .ARM      (outputs[12]),
        .FIRE     (outputs[11]),
        .DOUT     (outputs[10:1]),
        .VALID    (outputs[0])
    );

endmodule
