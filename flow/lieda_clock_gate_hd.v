// ----------------------------------------------------------------------------
// lieda_clock_gate_hd.v : clock gate as the kit's gating cell
// ----------------------------------------------------------------------------

module lieda_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sky130_fd_sc_hd__dlclkp_1 latch (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
