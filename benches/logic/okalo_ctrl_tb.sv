// OKALO control logic testbench

`timescale 1ps / 1ps

module okalo_ctrl_tb;

    localparam real CLOCK_PS = 31250.0;
    localparam real FS_HOLD_PS = 150000.0;
    localparam real START_PS = 300000.0;
    localparam real WINDOW_S = 8.0e-6;
    localparam real FINE_WINDOW_S = 32.0e-6;
    localparam int  CHANNELS = 40;
    localparam int  READY_CYCLES = 3000;
    localparam int  SHOWN_FAILURES = 30;

    // Targets of the band's channels, one count (4 MHz) apart
    localparam real COUNT_HZ = 32.0 / WINDOW_S;
    localparam real FINE_COUNT_HZ = 32.0 / FINE_WINDOW_S;
    localparam real BAND_LOW_HZ = 2.38e9;
    localparam real BAND_HIGH_HZ = 2.50e9;
    localparam int  FIRST_TARGET = 595;
    localparam int  LAST_TARGET = 625;

    // Skews of the counts: every code up, every code down, and adjacent codes
    // apart in both senses
    localparam int  SKEW_PATTERNS = 4;
    localparam real BRACKET_COUNTS = 3.0;

    // A window's count passes two synchroniser flip-flops and the Gray
    // register, so its edges are counted from up to three cycles before the
    // edge that opens it. The start-up check uses that earliest time.
    localparam int  SYNC_CYCLES = 3;

    // Give up after 400 ms of simulated time
    localparam real WATCHDOG_PS = 400.0e9;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable_req = 1'b0;
    logic        mode_req = 1'b0;
    logic [9:0]  target = '0;
    logic        div_clk;
    logic        en;
    logic        mode;
    logic        fs;
    logic [2:0]  code;
    logic        vtune_hold;
    logic        ready;
    logic [15:0] vtune_mv = 16'd800;
    logic [3:0]  corner = '0;
    logic [2:0]  count_skew = '0;

    okalo_ctrl dut (
        .clk(clk), .rst_n(rst_n), .enable_req(enable_req), .mode_req(mode_req), .target(target),
        .div_clk(div_clk), .en(en), .mode(mode), .fs(fs), .code(code), .vtune_hold(vtune_hold), .ready(ready)
    );

    okalo_oscillator #(.COUNT_HZ(COUNT_HZ), .FINE_COUNT_HZ(FINE_COUNT_HZ)) oscillator (
        .en(en), .mode(mode), .code(code), .vtune_hold(vtune_hold), .vtune_mv(vtune_mv), .corner(corner),
        .count_skew(count_skew), .fine_window(dut.fine_window), .div_clk(div_clk)
    );

    always #(CLOCK_PS / 2) clk = ~clk;

    // Results
    int  failures = 0;
    int  trims = 0;
    int  channel_checks = 0;
    int  bin_checks = 0;
    real range_margin_min_hz = 1.0e30;
    bit  sweeping = 1'b0;
    int  neighbour_trims = 0;
    int  windows = 0;
    int  fine_windows = 0;
    int  tables = 0;
    int  channel_mhz = 0;
    real fs_event_ps = 0.0;
    real fs_hold_min_ps = 1.0e30;
    real en_rise_ps = 0.0;
    real first_window_min_ps = 1.0e30;
    real trim_max_ps = 0.0;
    int  expected_code = -1;
    bit  awaiting_first_window = 1'b0;
    bit  awaiting_first_edge = 1'b0;

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0.3f us, corner %0s mode %0d: %s", $realtime / 1.0e6,
                     oscillator.corner_name[corner], mode, text);
    endtask

    function automatic int target_of(input int mhz);
        return $rtoi($floor(mhz * 1.0e6 / 32.0 * WINDOW_S + 0.5));
    endfunction

    function automatic bit outputs_at_reset();
        return en === 1'b0 && mode === 1'b0 && fs === 1'b0 && code === 3'd4 && vtune_hold === 1'b0
               && ready === 1'b0;
    endfunction

    // Check fs after en rises, after every mode change and at every trim start
    always @(posedge en or mode or posedge vtune_hold) begin
        #1;
        if (en === 1'b1) begin
            if (fs !== 1'b1)
                fail("fs is not held at en, a mode change or a trim start");
            fs_event_ps = $realtime - 1.0;
        end
    end

    always @(negedge fs) begin
        real hold;
        hold = $realtime - fs_event_ps;
        #1;
        if (en === 1'b1) begin
            if (hold < fs_hold_min_ps)
                fs_hold_min_ps = hold;
            if (hold < FS_HOLD_PS)
                fail($sformatf("fs held %0.2f ns, less than 150 ns", hold / 1000.0));
        end
    end

    // Note when the oscillator is enabled
    always @(posedge en) begin
        en_rise_ps = $realtime;
        awaiting_first_window = 1'b1;
        awaiting_first_edge = 1'b1;
    end

    always @(posedge div_clk) begin
        if (awaiting_first_edge) begin
            awaiting_first_edge = 1'b0;
            if ($realtime - en_rise_ps < START_PS)
                fail("the oscillator model gave an edge inside its start-up time");
        end
    end

    // Check every count window against the oscillator's frequency
    always @(posedge clk) begin
        bit          was_counting;
        bit          closing;
        bit          fine;
        logic [11:0] count;
        logic [2:0]  trial;
        logic        trial_mode;
        real         edge_ps;
        real         expected;

        was_counting = dut.counting;
        closing = dut.window_done;
        fine = dut.fine_window;
        count = dut.window_count;
        trial = code;
        trial_mode = mode;
        edge_ps = $realtime;
        #1;

        if (closing === 1'b1 && en === 1'b1) begin
            windows++;
            expected = oscillator.trim_frequency(corner, trial_mode, trial) / 32.0 * (fine ? FINE_WINDOW_S : WINDOW_S);
            if (fine)
                fine_windows++;
            if (count > expected + 1.0 || count < expected - 1.0)
                fail($sformatf("window at code %0d counted %0d, the oscillator gives %0.2f", trial, count, expected));
        end

        if (!was_counting && dut.counting === 1'b1) begin
            if (fs !== 1'b0)
                fail("a count window opened with fs held");
            if (vtune_hold !== 1'b1)
                fail("a count window opened without vtune_hold");
            if (awaiting_first_window) begin
                awaiting_first_window = 1'b0;
                if (edge_ps - en_rise_ps < first_window_min_ps)
                    first_window_min_ps = edge_ps - en_rise_ps;
                if (edge_ps - SYNC_CYCLES * CLOCK_PS - en_rise_ps < START_PS)
                    fail($sformatf("the first count window opened %0.2f ns after en",
                                   (edge_ps - en_rise_ps) / 1000.0));
            end
        end
    end

    // Check every output on every cycle
    always @(posedge clk) begin
        bit disabled;
        disabled = rst_n === 1'b1 && enable_req === 1'b0;
        #1;
        // Reduce the outputs, because Icarus 13 misreads $isunknown of a concatenation
        if ((^{en, mode, fs, code, vtune_hold, ready}) === 1'bx)
            fail("an output is unknown");
        if (disabled && !outputs_at_reset())
            fail("an output is not at its reset value a cycle after enable_req fell");
        if (ready === 1'b1 && vtune_hold !== 1'b0)
            fail("ready and vtune_hold are both asserted");
    end

    // Check that a frequency lies inside the kept code's varactor range
    task automatic check_in_range(input real f_channel, input string what);
        real f_top;
        real f_bottom;
        real margin;
        f_top = oscillator.f_low_vtune[corner][mode][code];
        f_bottom = oscillator.f_high_vtune[corner][mode][code];
        if (f_channel > f_top || f_channel < f_bottom)
            fail($sformatf("%s %0.3f MHz lies outside code %0d (%0.1f to %0.1f MHz)", what, f_channel / 1.0e6, code,
                           f_bottom / 1.0e6, f_top / 1.0e6));
        margin = f_top - f_channel < f_channel - f_bottom ? f_top - f_channel : f_channel - f_bottom;
        if (margin < range_margin_min_hz)
            range_margin_min_hz = margin;
    endtask

    // Check that the kept code is one of the two whose mid-range counts bracket the target
    // Allow three counts for the window's phase, the search's threshold and
    // the skew.
    task automatic check_bracket();
        real count_kept;
        real count_next;
        count_kept = oscillator.f_mid_vtune[corner][mode][code] / COUNT_HZ;
        if (count_kept > target + BRACKET_COUNTS && code < 7) begin
            count_next = oscillator.f_mid_vtune[corner][mode][code + 1] / COUNT_HZ;
            if (count_next > target + BRACKET_COUNTS)
                fail($sformatf("target %0d kept code %0d, but code %0d also counts above it (%0.1f)", target, code,
                               code + 1, count_next));
        end
        if (count_kept < target - BRACKET_COUNTS && code > 0) begin
            count_next = oscillator.f_mid_vtune[corner][mode][code - 1] / COUNT_HZ;
            if (count_next < target - BRACKET_COUNTS)
                fail($sformatf("target %0d kept code %0d, but code %0d also counts below it (%0.1f)", target, code,
                               code - 1, count_next));
        end
    endtask

    // Check both edges of the target's count, inside the band, against the kept code
    task automatic check_bin();
        real f_low;
        real f_high;
        f_low = (target - 0.5) * COUNT_HZ;
        f_high = (target + 0.5) * COUNT_HZ;
        if (f_low < BAND_LOW_HZ)
            f_low = BAND_LOW_HZ;
        if (f_high > BAND_HIGH_HZ)
            f_high = BAND_HIGH_HZ;
        bin_checks++;
        check_bracket();
        check_in_range(f_low, $sformatf("target %0d, skew %0d: channel", target, count_skew));
        check_in_range(f_high, $sformatf("target %0d, skew %0d: channel", target, count_skew));
    endtask

    // Check the kept code against the channel and tune onto it
    task automatic check_code();
        real f_channel;
        real f_top;
        real f_middle;
        real f_bottom;
        real vtune;

        channel_checks++;
        f_channel = channel_mhz * 1.0e6;
        f_top = oscillator.f_low_vtune[corner][mode][code];
        f_middle = oscillator.f_mid_vtune[corner][mode][code];
        f_bottom = oscillator.f_high_vtune[corner][mode][code];
        check_in_range(f_channel, "channel");

        check_bracket();

        // Set vtune as the PLL would
        if (f_channel >= f_middle)
            vtune = 0.2 + 0.6 * (f_top - f_channel) / (f_top - f_middle);
        else
            vtune = 0.8 + 0.6 * (f_middle - f_channel) / (f_middle - f_bottom);
        if (vtune < 0.2)
            vtune = 0.2;
        if (vtune > 1.4)
            vtune = 1.4;
        vtune_mv = $rtoi(vtune * 1000.0 + 0.5);
    endtask

    always @(posedge ready) begin
        #1;
        trims++;
        if ($realtime - fs_event_ps > trim_max_ps)
            trim_max_ps = $realtime - fs_event_ps;
        if (dut.keep_neighbour === 1'b1)
            neighbour_trims++;
        if (target !== dut.trim_target)
            fail("ready rose on a trim of an older target");
        if (expected_code >= 0 && code !== expected_code)
            fail($sformatf("target %0d kept code %0d, code %0d expected", target, code, expected_code));
        else if (expected_code < 0 && sweeping)
            check_bin();
        else if (expected_code < 0)
            check_code();
    end

    // Drive requests between clock edges
    task automatic wait_ready();
        int n;
        n = 0;
        while (ready !== 1'b1 && n < READY_CYCLES) begin
            @(posedge clk);
            n++;
        end
        if (ready !== 1'b1)
            fail($sformatf("no ready within %0d cycles", READY_CYCLES));
        #2;
    endtask

    // A restart inside the hold raises no edge, so note the hold's new start here
    task automatic check_trim_started(input string cause);
        @(posedge clk);
        fs_event_ps = $realtime;
        #1;
        if (fs !== 1'b1 || vtune_hold !== 1'b1 || ready !== 1'b0)
            fail($sformatf("%s did not start a trim", cause));
    endtask

    task automatic enable(input bit mode_value, input int mhz);
        @(negedge clk);
        mode_req = mode_value;
        channel_mhz = mhz;
        target = target_of(mhz);
        enable_req = 1'b1;
        @(posedge clk);
        #1;
        if (en !== 1'b1 || mode !== mode_value)
            fail("en or mode did not follow the request");
    endtask

    // A channel in the same 4 MHz count keeps its code, which must reach it too
    task automatic change_channel(input int mhz);
        @(negedge clk);
        channel_mhz = mhz;
        if (target_of(mhz) == target && ready === 1'b1) begin
            check_code();
        end else begin
            target = target_of(mhz);
            check_trim_started("a channel change");
        end
    endtask

    task automatic change_mode(input bit mode_value);
        @(negedge clk);
        mode_req = mode_value;
        @(posedge clk);
        #1;
        if (mode !== mode_value)
            fail("mode did not follow mode_req within a cycle");
        if (fs !== 1'b1 || vtune_hold !== 1'b1 || ready !== 1'b0)
            fail("a mode change did not start a trim");
    endtask

    // Ask for a count near a code's own and expect that code
    task automatic trim_to_code(input int code_value, input int offset);
        real count;
        count = oscillator.frequency(corner, mode, code_value, 0.8) / 32.0 * WINDOW_S;
        expected_code = code_value;
        @(negedge clk);
        target = $rtoi($floor(count + 0.5)) + offset;
        check_trim_started("a target change");
        wait_ready();
        expected_code = -1;
    endtask

    // Trim to every target of the band with each window's count skewed
    task automatic sweep_targets();
        sweeping = 1'b1;
        for (int pattern = 1; pattern <= SKEW_PATTERNS; pattern++) begin
            count_skew = pattern[2:0];
            for (int count = FIRST_TARGET; count <= LAST_TARGET; count++) begin
                @(negedge clk);
                target = count;
                check_trim_started("a target change");
                wait_ready();
            end
        end
        count_skew = '0;
        sweeping = 1'b0;
    endtask

    // Drop enable_req at the given delay after a falling edge and check a cycle later
    task automatic disable_at(input real delay_ps);
        @(negedge clk);
        #(delay_ps);
        enable_req = 1'b0;
        #(CLOCK_PS);
        if (!outputs_at_reset())
            fail("the outputs were not at reset one cycle after enable_req fell");
        repeat (3) @(posedge clk);
    endtask

    task automatic pause(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Run one corner table in one mode
    task automatic run_table(input int corner_index, input bit mode_value);
        int first_trim;
        int first_failure;
        int first_check;
        first_trim = trims;
        first_check = channel_checks;
        first_failure = failures;
        corner = corner_index;
        vtune_mv = 16'd800;

        // Sweep every channel, re-enabling now and then
        for (int i = 0; i < CHANNELS; i++) begin
            if (i % 8 == 0) begin
                if (enable_req)
                    disable_at((i * 3 % 29) * 1000.0 + 500.0);
                enable(mode_value, 2402 + 2 * i);
            end else begin
                change_channel(2402 + 2 * i);
            end
            wait_ready();
        end

        // Hop across the band and back
        change_channel(2402);
        wait_ready();
        change_channel(2480);
        wait_ready();
        change_channel(2402);
        wait_ready();

        // Change the channel inside a running window
        change_channel(2440);
        pause(150);
        change_channel(2470);
        wait_ready();

        // Toggle the mode during the second window, then while ready
        change_channel(2420);
        pause(400);
        change_mode(!mode_value);
        wait_ready();
        change_mode(mode_value);
        wait_ready();

        // Change the channel during the fast-settle hold
        change_channel(2430);
        pause(3);
        change_channel(2476);
        wait_ready();

        // Toggle the mode during the fast-settle hold
        change_channel(2460);
        pause(2);
        change_mode(!mode_value);
        wait_ready();
        change_mode(mode_value);
        wait_ready();

        // Trim to counts off the band, which reach the ends of the search
        trim_to_code(0, 10);
        trim_to_code(1, 3);
        trim_to_code(6, -3);
        trim_to_code(7, -10);

        // Trim to every target of the band, each window a count off
        sweep_targets();

        // Disable during the hold, a window and after ready
        disable_at(3000.0);
        enable(mode_value, 2450);
        pause(2);
        disable_at(11000.0);
        enable(mode_value, 2450);
        pause(200);
        disable_at(20000.0);
        enable(mode_value, 2450);
        wait_ready();
        disable_at(29000.0);

        tables++;
        $display("table %0s mode %0d: %0d trims and %0d channel checks, %0d failures",
                 oscillator.corner_name[corner_index], mode_value, trims - first_trim, channel_checks - first_check,
                 failures - first_failure);
    endtask

    logic [8*256-1:0] table_path;

    initial begin
        if (!$value$plusargs("tables=%s", table_path)) begin
            $display("okalo_ctrl_tb: no +tables=PATH given");
            $finish;
        end
        oscillator.load(table_path);
        if (oscillator.table_errors != 0) begin
            $display("okalo_ctrl_tb: the oscillator table has %0d errors", oscillator.table_errors);
            $finish;
        end
        $display("okalo_ctrl_tb: %0d corners read from %0s", oscillator.corners, table_path);

        // Assert reset with an edge, which a declaration's value would not give
        #1000;
        rst_n = 1'b0;
        #50000;
        if (!outputs_at_reset())
            fail("the outputs are not at their reset values under reset");
        @(negedge clk);
        rst_n = 1'b1;
        pause(4);

        for (int c = 0; c < oscillator.corners; c++)
            for (int m = 0; m < 2; m++)
                run_table(c, m[0]);

        // Print -1 for a time that was never seen
        $display("okalo_ctrl_tb summary: failures %0d tables %0d trims %0d channel_checks %0d bin_checks %0d range_margin_min_khz %0d neighbour_kept %0d windows %0d fine_windows %0d trim_max_ps %0d fs_hold_min_ps %0d first_window_min_ps %0d",
                 failures, tables, trims, channel_checks, bin_checks,
                 range_margin_min_hz < 1.0e29 ? $rtoi(range_margin_min_hz / 1000.0) : -1,
                 neighbour_trims, windows, fine_windows, $rtoi(trim_max_ps),
                 fs_hold_min_ps < 1.0e29 ? $rtoi(fs_hold_min_ps) : -1,
                 first_window_min_ps < 1.0e29 ? $rtoi(first_window_min_ps) : -1);
        $finish;
    end

    initial begin
        #(WATCHDOG_PS);
        $display("okalo_ctrl_tb: watchdog, the sequence did not finish");
        $fatal(1);
    end

endmodule
