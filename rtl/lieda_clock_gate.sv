// ----------------------------------------------------------------------------
// lieda_clock_gate.sv : latch-based clock gate, behavioural
// ----------------------------------------------------------------------------

module lieda_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;

endmodule
