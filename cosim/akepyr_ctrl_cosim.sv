// Bench-side wrapper for d_cosim: vlnggen reorders ports, so the logic sees one input vector
// and one output vector.

module akepyr_ctrl_cosim (
    input  logic [5:0]  inputs,   // slow zero comp range rst_n clk
    output logic [15:0] outputs   // valid code[9:0] ramp_slow settle sel az ramp_rst
);

    akepyr_ctrl ctrl (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .range     (inputs[2]),
        .comp      (inputs[3]),
        .zero      (inputs[4]),
        .slow      (inputs[5]),
        .ramp_rst  (outputs[0]),
        .az        (outputs[1]),
        .sel       (outputs[2]),
        .settle    (outputs[3]),
        .ramp_slow (outputs[4]),
        .code      (outputs[14:5]),
        .valid     (outputs[15])
    );

endmodule
