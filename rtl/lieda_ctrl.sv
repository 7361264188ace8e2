// ----------------------------------------------------------------------------
// lieda_ctrl.sv : code register, switch decode and wake-up sequencer
// ----------------------------------------------------------------------------

module lieda_ctrl #(
    parameter int AMP_DELAY   = 8,    // 0.5 us of bias settling at 16 MHz
    parameter int READY_DELAY = 24    // amplifier slew and settle, with margin
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [9:0]  d,
    output logic [7:0]  col,
    output logic [7:0]  rowe,
    output logic [7:0]  rowo,
    output logic        top,
    output logic [15:0] sel,
    output logic        bias_en,
    output logic        amp_en,
    output logic        ready,
    output logic        spine
);

    localparam int COUNT_BITS = $clog2(READY_DELAY + 1);

    // Switch lines packed as {col, rowe, rowo, top, sel}
    localparam int LINE_BITS = 8 + 8 + 8 + 1 + 16;

    // ==== Decode ============================================================

    // Taps are seven bits wide, so the tap above 63 is tap 64 and never tap 0.
    function automatic logic [LINE_BITS-1:0] decode(input logic [9:0] value);
        logic [7:0]  columns, even_rows, odd_rows;
        logic        top_tap;
        logic [15:0] select;
        logic [6:0]  tap [2];
        logic [2:0]  row, column;

        columns   = '0;
        even_rows = '0;
        odd_rows  = '0;
        top_tap   = 1'b0;
        tap[0]    = {1'b0, value[9:4]};
        tap[1]    = tap[0] + 7'd1;

        for (int i = 0; i < 2; i++) begin
            row    = tap[i][5:3];
            column = tap[i][3] ? ~tap[i][2:0] : tap[i][2:0];  // odd rows run backwards
            if (tap[i][6])
                top_tap = 1'b1;
            else begin
                columns[column] = 1'b1;
                if (tap[i][0])
                    odd_rows[row] = 1'b1;
                else
                    even_rows[row] = 1'b1;
            end
        end

        // Pairs below m sit on the upper tap, which is on BUSE for odd k
        for (int i = 0; i < 16; i++)
            select[i] = (4'(i) < value[3:0]) ^ value[4];

        return {columns, even_rows, odd_rows, top_tap, select};
    endfunction

    // Every line resets to zero, so that each leaves a reset flop with no
    // inverter behind it and all lines rise alike. No tap reaches a bus until
    // the first gated edge of a wake-up, while the amplifier is still off.
    localparam logic [LINE_BITS-1:0] LINES_AT_RESET = '0;

    // ==== Clock gate ========================================================

    // In power-down only the gate's latch sees CLK. PD drives the enable
    // directly, so the synchroniser runs on the gated clock and the gate
    // opens on PD release. After PD the gate stays open until the
    // synchroniser and the sequencer have cleared, because closing it on the
    // synchronised PD alone would freeze the enables high. It is open in
    // reset too, so that every register takes its reset value on a clock
    // edge in a simulator that sees no reset edge.
    logic [COUNT_BITS-1:0] count;
    logic                  wake_meta, wake_sync;
    logic                  asleep;
    logic                  clock_enable;
    logic                  gated_clk;

    assign asleep = !wake_meta && !wake_sync && !bias_en && !amp_en && !ready
                    && count == '0;
    assign clock_enable = !pd || !asleep || !rst_n;

    lieda_clock_gate gate (
        .clk       (clk),
        .enable    (clock_enable),
        .gated_clk (gated_clk)
    );

    // ==== Spine =============================================================

    // The line latches close on the spine's rising edge, which must come
    // before the registers' new code. The spine therefore has its own gate
    // on CLK, ahead of the registers' clock tree, and drives nothing inside.
    // As synthesised, this gate drives the 41 latches directly, and as
    // kit-cell transistors its spine rises after the lines.
    lieda_clock_gate spine_gate (
        .clk       (clk),
        .enable    (clock_enable),
        .gated_clk (spine)
    );

    // ==== PD synchroniser ===================================================

    // Synchronised as a wake request, so the all-zero start of a two-state
    // simulator without a reset edge is the sleep state.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            {wake_sync, wake_meta} <= 2'b00;
        else
            {wake_sync, wake_meta} <= {wake_meta, !pd};

    // ==== Wake-up sequencer =================================================

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            count   <= '0;
            bias_en <= 1'b0;
            amp_en  <= 1'b0;
            ready   <= 1'b0;
        end else if (!wake_sync) begin
            count   <= '0;
            bias_en <= 1'b0;
            amp_en  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            if (count != COUNT_BITS'(READY_DELAY))
                count <= count + 1'b1;
            bias_en <= 1'b1;
            amp_en  <= count >= COUNT_BITS'(AMP_DELAY);
            ready   <= count >= COUNT_BITS'(READY_DELAY);
        end

    // ==== Code and line registers ===========================================

    logic [9:0] code;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            code <= d;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            {col, rowe, rowo, top, sel} <= LINES_AT_RESET;
        else
            {col, rowe, rowo, top, sel} <= decode(code);

endmodule
