// ----------------------------------------------------------------------------
// lieda_tap_map.sv : serpentine tap map and expected switch lines
// ----------------------------------------------------------------------------

package lieda_tap_map;

    localparam int ROWS     = 8;
    localparam int COLUMNS  = 8;
    localparam int TOP_TAP  = ROWS * COLUMNS;
    localparam int PAIRS    = 16;

    typedef struct packed {
        logic [2:0] row;
        logic [2:0] column;
        logic       on_buso;
    } place_t;

    typedef struct packed {
        logic [7:0]  col;
        logic [7:0]  rowe;
        logic [7:0]  rowo;
        logic        top;
        logic [15:0] sel;
    } lines_t;

    // ==== Serpentine walk ===================================================

    // The walk starts at REFN in row 0, column 0, runs along the row, and
    // climbs one row at each end before it turns back.
    function automatic place_t place_of(int tap);
        int row    = 0;
        int column = 0;
        int step   = 1;

        for (int passed = 0; passed < tap; passed++) begin
            if (column + step < 0 || column + step >= COLUMNS) begin
                row++;
                step = -step;
            end else
                column += step;
        end

        return '{row: 3'(row), column: 3'(column), on_buso: tap % 2 == 1};
    endfunction

    // Tap 64 sits above the array and reaches BUSE through TOP alone
    function automatic logic on_buso(int tap);
        return tap != TOP_TAP && place_of(tap).on_buso;
    endfunction

    // ==== Expected lines ====================================================

    function automatic lines_t lines_for(logic [9:0] code);
        int     k = int'(code[9:4]);
        int     m = int'(code[3:0]);
        lines_t lines = '0;
        place_t place;

        for (int tap = k; tap <= k + 1; tap++) begin
            if (tap == TOP_TAP)
                lines.top = 1'b1;
            else begin
                place = place_of(tap);
                lines.col[place.column] = 1'b1;
                if (place.on_buso)
                    lines.rowo[place.row] = 1'b1;
                else
                    lines.rowe[place.row] = 1'b1;
            end
        end

        // Pairs below m follow tap k + 1, the rest tap k, and SEL high picks BUSO
        for (int pair = 0; pair < PAIRS; pair++)
            lines.sel[pair] = on_buso(pair < m ? k + 1 : k);

        return lines;
    endfunction

endpackage
