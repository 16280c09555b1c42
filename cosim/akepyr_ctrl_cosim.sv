// Bench-side wrapper for d_cosim: vlnggen reorders ports, so the logic sees one input vector
// and one output vector.

module akepyr_ctrl_cosim (
    input  logic [4:0]  inputs,   // zero comp range rst_n clk
    output logic [12:0] outputs   // valid code[7:0] settle sel az ramp_rst
);

    akepyr_ctrl ctrl (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .range    (inputs[2]),
        .comp     (inputs[3]),
        .zero     (inputs[4]),
        .ramp_rst (outputs[0]),
        .az       (outputs[1]),
        .sel      (outputs[2]),
        .settle   (outputs[3]),
        .code     (outputs[11:4]),
        .valid    (outputs[12])
    );

endmodule
