// ----------------------------------------------------------------------------
// walk_one.sv : walking one for the d_cosim bit-order loop-back
// ----------------------------------------------------------------------------

module walk_one #(
    parameter int WIDTH = 25
) (
    input  logic [12:0]      inputs,     // same shape as the controller wrappers
    output logic [WIDTH-1:0] outputs
);

    logic [5:0] step;

    // Clock walks the one
    always_ff @(posedge inputs[0])
        step <= step + 1'b1;

    // Any other input passes to the output bit of the same index, so the
    // input order is checked as well.
    always_comb
        if (inputs[12:1] != '0)
            outputs = WIDTH'({inputs[12:1], 1'b0});
        else if (step >= 6'd1 && step <= 6'(WIDTH))
            outputs = WIDTH'(1) << (step - 6'd1);
        else
            outputs = '0;

endmodule
