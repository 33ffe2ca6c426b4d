// OKALO control logic reset test

`timescale 1ps / 1ps

module okalo_ctrl_reset_tb;

    localparam real CLOCK_PS = 31250.0;
    localparam real DIV_HALF_PS = 6450.0;
    localparam real START_PS = 300000.0;
    localparam int  READY_CYCLES = 3000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable_req = 1'b0;
    logic       mode_req = 1'b0;
    logic [9:0] target = '0;
    logic       div_clk = 1'b0;
    logic       en;
    logic       mode;
    logic       fs;
    logic [2:0] code;
    logic       vtune_hold;
    logic       ready;

    okalo_ctrl dut (
        .clk(clk), .rst_n(rst_n), .enable_req(enable_req), .mode_req(mode_req), .target(target),
        .div_clk(div_clk), .en(en), .mode(mode), .fs(fs), .code(code), .vtune_hold(vtune_hold), .ready(ready)
    );

    always #(CLOCK_PS / 2) clk = ~clk;

    // Run the divided clock at a fixed 77.5 MHz once the oscillator has started
    always begin
        div_clk = 1'b0;
        wait (en === 1'b1);
        #(START_PS);
        while (en === 1'b1) begin
            #(DIV_HALF_PS);
            div_clk = ~div_clk;
        end
    end

    // Watch the outputs from the first reset on
    bit  checking = 1'b0;
    bit  [5:0] unknown = '0;
    int  samples = 0;

    // Reduce each output, because Icarus 13 misreads $isunknown of a concatenation
    task automatic sample();
        samples++;
        if ((^en) === 1'bx)
            unknown[0] = 1'b1;
        if ((^mode) === 1'bx)
            unknown[1] = 1'b1;
        if ((^fs) === 1'bx)
            unknown[2] = 1'b1;
        if ((^code) === 1'bx)
            unknown[3] = 1'b1;
        if ((^vtune_hold) === 1'bx)
            unknown[4] = 1'b1;
        if ((^ready) === 1'bx)
            unknown[5] = 1'b1;
    endtask

    always @(posedge clk or negedge clk) begin
        #1;
        if (checking)
            sample();
    end

    always @(en or mode or fs or code or vtune_hold or ready) begin
        if (checking)
            sample();
    end

    task automatic wait_ready();
        int n;
        n = 0;
        while (ready !== 1'b1 && n < READY_CYCLES) begin
            @(posedge clk);
            n++;
        end
        $display("reset test: ready %0s after %0d cycles, code %0d", ready === 1'b1 ? "rose" : "did not rise", n, code);
    endtask

    function automatic int unknown_count();
        int total;
        total = 0;
        for (int i = 0; i < 6; i++)
            total += unknown[i];
        return total;
    endfunction

    initial begin
        // Assert reset with an edge
        #1000;
        rst_n = 1'b0;
        #1000;
        checking = 1'b1;
        sample();
        $display("reset test: reset asserted, %0d unknown outputs", unknown_count());

        // Release reset and run a trim
        #100000;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        mode_req = 1'b1;
        target = 10'd620;
        enable_req = 1'b1;
        wait_ready();

        // Change the channel and the mode
        @(negedge clk);
        target = 10'd605;
        repeat (300) @(posedge clk);
        @(negedge clk);
        mode_req = 1'b0;
        wait_ready();

        // Disable, enable again and reset inside the trim
        @(negedge clk);
        enable_req = 1'b0;
        repeat (5) @(posedge clk);
        @(negedge clk);
        enable_req = 1'b1;
        repeat (100) @(posedge clk);
        #7000;
        rst_n = 1'b0;
        #1000;
        sample();
        $display("reset test: reset asserted inside a trim, %0d unknown outputs", unknown_count());
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        wait_ready();

        $display("okalo_ctrl_reset_tb summary: unknown_outputs %0d samples %0d", unknown_count(), samples);
        $finish;
    end

    initial begin
        #(20.0e9);
        $display("okalo_ctrl_reset_tb: watchdog, the sequence did not finish");
        $fatal(1);
    end

endmodule
