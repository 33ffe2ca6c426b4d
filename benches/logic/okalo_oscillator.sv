// Behavioural OKALO oscillator

`timescale 1ps / 1ps

module okalo_oscillator #(
    parameter int MAX_CORNERS = 16,
    parameter real START_PS = 300000.0,
    parameter real RESPONSE_PS = 30000.0,
    parameter real COUNT_HZ = 4.0e6,
    parameter real FINE_COUNT_HZ = 1.0e6
) (
    input  logic        en,
    input  logic        mode,
    input  logic [2:0]  code,
    input  logic        vtune_hold,
    input  logic [15:0] vtune_mv,
    input  logic [3:0]  corner,
    input  logic [2:0]  count_skew,
    input  logic        fine_window,
    output logic        div_clk
);

    // Frequency tables in Hz by corner, mode and code
    real    f_low_vtune [MAX_CORNERS][2][8];
    real    f_mid_vtune [MAX_CORNERS][2][8];
    real    f_high_vtune [MAX_CORNERS][2][8];
    logic [8*32-1:0] corner_name [MAX_CORNERS];
    logic   filled [MAX_CORNERS][2][8];
    int     corners;
    int     table_errors;

    // Read the generated table, skipping its comment lines
    task automatic load(input logic [8*256-1:0] path);
        int fd;
        int c;
        int fields;
        int mode_value;
        int code_value;
        int index;
        real f_low;
        real f_mid;
        real f_high;
        logic [8*32-1:0] name;

        corners = 0;
        table_errors = 0;
        foreach (filled[i, j, k])
            filled[i][j][k] = 1'b0;

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("oscillator: cannot open the table %0s", path);
            table_errors = table_errors + 1;
            return;
        end

        while (!$feof(fd)) begin
            c = $fgetc(fd);
            if (c == "#") begin
                while (c != "\n" && c != -1)
                    c = $fgetc(fd);
            end else if (c == "\n" || c == " " || c == -1) begin
            end else begin
                c = $ungetc(c, fd);
                fields = $fscanf(fd, "%s %d %d %f %f %f\n", name, mode_value, code_value, f_low, f_mid, f_high);
                if (fields != 6 || mode_value < 0 || mode_value > 1 || code_value < 0 || code_value > 7
                        || f_low <= 0.0 || f_mid <= 0.0 || f_high <= 0.0) begin
                    $display("oscillator: unreadable table line after corner %0s", name);
                    table_errors = table_errors + 1;
                    break;
                end
                index = -1;
                for (int i = 0; i < corners; i++)
                    if (corner_name[i] == name)
                        index = i;
                if (index < 0) begin
                    if (corners == MAX_CORNERS) begin
                        $display("oscillator: more than %0d corners in the table", MAX_CORNERS);
                        table_errors = table_errors + 1;
                        break;
                    end
                    index = corners;
                    corner_name[index] = name;
                    corners = corners + 1;
                end
                if (filled[index][mode_value][code_value]) begin
                    $display("oscillator: corner %0s mode %0d code %0d listed twice", name, mode_value, code_value);
                    table_errors = table_errors + 1;
                end
                f_low_vtune[index][mode_value][code_value] = f_low;
                f_mid_vtune[index][mode_value][code_value] = f_mid;
                f_high_vtune[index][mode_value][code_value] = f_high;
                filled[index][mode_value][code_value] = 1'b1;
            end
        end
        $fclose(fd);

        // Check that every corner has both modes and every code
        for (int i = 0; i < corners; i++)
            for (int j = 0; j < 2; j++)
                for (int k = 0; k < 8; k++)
                    if (!filled[i][j][k]) begin
                        $display("oscillator: corner %0s mode %0d code %0d is missing", corner_name[i], j, k);
                        table_errors = table_errors + 1;
                    end
        if (corners == 0) begin
            $display("oscillator: the table holds no corner");
            table_errors = table_errors + 1;
        end
    endtask

    // Interpolate between the simulated points
    function automatic real frequency(input int corner_index, input int mode_value, input int code_value,
                                      input real vtune);
        real f_low;
        real f_mid;
        real f_high;
        f_low = f_low_vtune[corner_index][mode_value][code_value];
        f_mid = f_mid_vtune[corner_index][mode_value][code_value];
        f_high = f_high_vtune[corner_index][mode_value][code_value];
        if (vtune <= 0.8)
            return f_low + (f_mid - f_low) * (vtune - 0.2) / 0.6;
        return f_mid + (f_high - f_mid) * (vtune - 0.8) / 0.6;
    endfunction

    // Move each code's frequency at 0.8 V by one count up or down
    // This makes every window read one of its own counts above or below
    // what the oscillator gives, as a margin on the count's own error. A
    // count is 4 MHz in the search's windows and 1 MHz in the fine window.
    localparam logic [2:0] SKEW_UP = 3'd1;
    localparam logic [2:0] SKEW_DOWN = 3'd2;
    localparam logic [2:0] SKEW_EVEN_UP = 3'd3;
    localparam logic [2:0] SKEW_ODD_UP = 3'd4;

    function automatic real skew_hz(input int code_value);
        real count_hz;
        count_hz = fine_window === 1'b1 ? FINE_COUNT_HZ : COUNT_HZ;
        case (count_skew)
            SKEW_UP: return count_hz;
            SKEW_DOWN: return -count_hz;
            SKEW_EVEN_UP: return code_value % 2 == 0 ? count_hz : -count_hz;
            SKEW_ODD_UP: return code_value % 2 == 0 ? -count_hz : count_hz;
            default: return 0.0;
        endcase
    endfunction

    // Frequency while vtune is held at 0.8 V for the trim
    function automatic real trim_frequency(input int corner_index, input int mode_value, input int code_value);
        return frequency(corner_index, mode_value, code_value, 0.8) + skew_hz(code_value);
    endfunction

    // Follow the bank, mode and hold after the tank's response time
    logic [2:0]  code_seen;
    logic        mode_seen;
    logic        hold_seen;
    logic [15:0] vtune_seen;

    always @(code) code_seen <= #(RESPONSE_PS) code;
    always @(mode) mode_seen <= #(RESPONSE_PS) mode;
    always @(vtune_hold) hold_seen <= #(RESPONSE_PS) vtune_hold;
    always @(vtune_mv) vtune_seen <= #(RESPONSE_PS) vtune_mv;

    function automatic real frequency_now();
        if (hold_seen === 1'b1)
            return trim_frequency(corner, mode_seen, code_seen);
        return frequency(corner, mode_seen, code_seen, vtune_seen / 1000.0);
    endfunction

    // Run the divided output, silent through the start-up
    real next_edge;
    real half_period;
    real started;

    initial div_clk = 1'b0;

    always begin
        div_clk = 1'b0;
        wait (en === 1'b1);
        started = $realtime;
        while (en === 1'b1 && $realtime < started + START_PS)
            #1000;
        next_edge = $realtime;
        while (en === 1'b1) begin
            half_period = 0.5e12 * 32.0 / frequency_now();
            next_edge = next_edge + half_period;
            #(next_edge - $realtime);
            if (en === 1'b1)
                div_clk = ~div_clk;
        end
    end

endmodule
