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
        .GIN1_N   (outputs[21]),
        .GING_N   (outputs[20]),
        .GRF1_N   (outputs[19]),
        .GRF2_N   (outputs[18]),
        .GRFG_N   (outputs[17]),
        .RST1_N   (outputs[16]),
        .RST2_N   (outputs[15]),
        .DIR_N    (outputs[14]),
        .EN_N     (outputs[13]),
        .ARM_N    (outputs[12]),
        .FIRE_N   (outputs[11]),
        .DOUT     (outputs[10:1]),
        .VALID    (outputs[0])
    );

endmodule
