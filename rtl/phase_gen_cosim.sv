// Phase generator for d_cosim

module phase_gen_cosim (
    input  logic [4:0] inputs,
    output logic [4:0] outputs
);

    phase_gen core (
        .clk     (inputs[4]),
        .en      (inputs[3]),
        .ready   (inputs[2]),
        .dt      (inputs[1:0]),
        .p1n     (outputs[4]),
        .p2      (outputs[3]),
        .po1n    (outputs[2]),
        .settlen (outputs[1]),
        .presetn (outputs[0])
    );

endmodule
