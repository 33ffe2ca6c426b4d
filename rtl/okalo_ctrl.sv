// OKALO control logic

module okalo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable_req,
    input  logic       mode_req,
    input  logic [9:0] target,
    input  logic       div_clk,
    output logic       en,
    output logic       mode,
    output logic       fs,
    output logic [2:0] code,
    output logic       vtune_hold,
    output logic       ready
);

    // Sequence lengths in reference cycles
    // Round the 150 ns fast-settle hold up to five cycles (156.25 ns).
    localparam int FS_CYCLES = 5;
    localparam int WINDOW_CYCLES = 256;
    localparam int FINE_WINDOW_CYCLES = 1024;

    // A window's count reaches the sequencer through the synchroniser, so the
    // window really opens up to three cycles before its opening edge. Open the
    // first one 16 cycles (500 ns) after the trim starts, which leaves 406 ns
    // for the oscillator's 300 ns start-up and the divider's settling, and the
    // next ones 8 cycles after each code step for the bank to settle.
    localparam int START_CYCLES = 16;
    localparam int SETTLE_CYCLES = 8;

    // Count width and the middle code
    // The fine window counts 32 divided edges a microsecond, so a count of
    // a channel near 4 GHz still fits.
    localparam int COUNT_WIDTH = 12;
    localparam int TIMER_WIDTH = 10;
    localparam logic [2:0] MIDDLE_CODE = 3'd4;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        WINDOW,
        CHOOSE,
        DONE
    } state_t;

    // Release reset on the reference clock
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Release reset on the divided clock
    logic [1:0] div_reset_pipe;
    logic       div_reset_n;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset_pipe <= '0;
        else
            div_reset_pipe <= {div_reset_pipe[0], 1'b1};
    end

    assign div_reset_n = div_reset_pipe[1];

    // Count divided edges in Gray code
    logic [COUNT_WIDTH-1:0] div_binary;
    logic [COUNT_WIDTH-1:0] div_gray;
    logic [COUNT_WIDTH-1:0] div_next;

    assign div_next = div_binary + 1'b1;

    always_ff @(posedge div_clk or negedge div_reset_n) begin
        if (!div_reset_n) begin
            div_binary <= '0;
            div_gray <= '0;
        end else begin
            div_binary <= div_next;
            div_gray <= div_next ^ (div_next >> 1);
        end
    end

    // Synchronise the Gray count
    logic [COUNT_WIDTH-1:0] gray_meta;
    logic [COUNT_WIDTH-1:0] gray_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
        logic [COUNT_WIDTH-1:0] binary;
        binary[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
        for (int i = COUNT_WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // Sequencer state
    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [1:0]             trial_bit;
    logic                   last_window;
    logic [9:0]             trim_target;
    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] pass_count;
    logic [COUNT_WIDTH-1:0] fail_count;
    logic                   pass_seen;
    logic                   fail_seen;
    logic                   fine_window;
    logic                   neighbour_reaches;

    // Measure the window
    logic [COUNT_WIDTH-1:0] count_now;
    logic [COUNT_WIDTH-1:0] window_count;
    logic                   counting;
    logic                   window_done;
    logic                   window_pass;
    logic [2:0]             searched_code;

    assign count_now = gray_to_binary(gray_sync);
    assign window_count = count_now - window_start;
    assign counting = state == WINDOW;
    assign window_done = counting && timer == '0;

    // Compare with the target less one count, so that a target at a code's
    // edge does not keep a code that cannot reach the channel.
    assign window_pass = {1'b0, window_count} + 1'b1 >= {{(COUNT_WIDTH-9){1'b0}}, trim_target};
    assign searched_code = window_pass ? code : code & ~(3'b001 << trial_bit);

    // Choose between the code kept and the code below it
    // No fixed share of the step holds the channel at every corner, because
    // the varactor's reach about 0.8 V moves with temperature and process
    // while the step moves with the MIM capacitance. Keep code k + 1 while
    // the channel lies at most 28 MHz above its count, since it reaches at
    // least 33 MHz above, and code k beyond, since it reaches down to within
    // 21 MHz of that count, at every supply and temperature crossing with
    // the passives of each process corner. Count k + 1 again over 32 us when
    // its short count leaves the channel within two counts of 28 MHz.
    localparam int NEAR_COUNTS = 4;
    localparam int FAR_COUNTS = 10;
    localparam int REACH_MHZ = 28;

    logic [COUNT_WIDTH+1:0]        fail_distance;
    logic signed [COUNT_WIDTH+2:0] fine_distance;
    logic                          neighbour_seen;
    logic                          neighbour_near;
    logic                          neighbour_far;
    logic                          keep_neighbour;

    assign fail_distance = {{(COUNT_WIDTH-8){1'b0}}, trim_target} - {2'b00, fail_count};
    assign neighbour_seen = fail_seen && pass_count > fail_count;
    assign neighbour_near = fail_distance <= (COUNT_WIDTH+2)'(NEAR_COUNTS);
    assign neighbour_far = fail_distance >= (COUNT_WIDTH+2)'(FAR_COUNTS);

    // Compare the fine count, one count to the MHz, with the target in MHz
    assign fine_distance = $signed({{(COUNT_WIDTH-9){1'b0}}, trim_target, 2'b00})
                           - $signed({3'b000, window_count});
    assign keep_neighbour = fine_window ? neighbour_reaches : neighbour_seen && neighbour_near;

    // Detect a new request while enabled
    logic restart;

    assign restart = !en || mode_req != mode || target != trim_target;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en <= 1'b0;
            mode <= 1'b0;
            fs <= 1'b0;
            code <= MIDDLE_CODE;
            vtune_hold <= 1'b0;
            ready <= 1'b0;
            state <= IDLE;
            timer <= '0;
            trial_bit <= '0;
            last_window <= 1'b0;
            trim_target <= '0;
            window_start <= '0;
            pass_count <= '0;
            fail_count <= '0;
            pass_seen <= 1'b0;
            fail_seen <= 1'b0;
            fine_window <= 1'b0;
            neighbour_reaches <= 1'b0;
        end else if (!enable_req) begin
            en <= 1'b0;
            mode <= 1'b0;
            fs <= 1'b0;
            code <= MIDDLE_CODE;
            vtune_hold <= 1'b0;
            ready <= 1'b0;
            state <= IDLE;
            timer <= '0;
            trial_bit <= '0;
            last_window <= 1'b0;
            trim_target <= '0;
            pass_seen <= 1'b0;
            fail_seen <= 1'b0;
            fine_window <= 1'b0;
            neighbour_reaches <= 1'b0;
        end else if (restart) begin
            // Start a trim at the middle code
            en <= 1'b1;
            mode <= mode_req;
            fs <= 1'b1;
            code <= MIDDLE_CODE;
            vtune_hold <= 1'b1;
            ready <= 1'b0;
            state <= SETTLE;
            timer <= TIMER_WIDTH'(START_CYCLES - 1);
            trial_bit <= 2'd2;
            last_window <= 1'b0;
            trim_target <= target;
            pass_seen <= 1'b0;
            fail_seen <= 1'b0;
            fine_window <= 1'b0;
            neighbour_reaches <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (fs && timer == TIMER_WIDTH'(START_CYCLES - FS_CYCLES))
                        fs <= 1'b0;
                    if (timer == '0) begin
                        window_start <= count_now;
                        timer <= fine_window ? TIMER_WIDTH'(FINE_WINDOW_CYCLES - 1) : TIMER_WIDTH'(WINDOW_CYCLES - 1);
                        state <= WINDOW;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                WINDOW: begin
                    if (window_done && fine_window) begin
                        neighbour_reaches <= fine_distance <= $signed((COUNT_WIDTH+3)'(REACH_MHZ));
                        state <= CHOOSE;
                    end else if (window_done) begin
                        // Keep the counts of the last code kept and the last code dropped
                        if (window_pass || last_window) begin
                            pass_count <= window_count;
                            pass_seen <= 1'b1;
                        end else begin
                            fail_count <= window_count;
                            fail_seen <= 1'b1;
                        end

                        // Step the search
                        if (last_window) begin
                            state <= CHOOSE;
                        end else if (trial_bit != 2'd0) begin
                            code <= searched_code | (3'b001 << (trial_bit - 1'b1));
                            trial_bit <= trial_bit - 1'b1;
                            timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                            state <= SETTLE;
                        end else if (!pass_seen && !window_pass) begin
                            // Count code 0 too, which no trial has counted
                            code <= 3'd0;
                            last_window <= 1'b1;
                            timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                            state <= SETTLE;
                        end else begin
                            code <= searched_code;
                            state <= CHOOSE;
                        end
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                CHOOSE: begin
                    // The last code dropped is always one above the code kept
                    if (!fine_window && neighbour_seen && !neighbour_near && !neighbour_far) begin
                        // Count code k + 1 again in the fine window
                        code <= code + 1'b1;
                        fine_window <= 1'b1;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        state <= SETTLE;
                    end else begin
                        // Return to code k when the fine count puts the channel beyond k + 1
                        if (fine_window && !neighbour_reaches)
                            code <= code - 1'b1;
                        else if (!fine_window && keep_neighbour)
                            code <= code + 1'b1;
                        vtune_hold <= 1'b0;
                        ready <= 1'b1;
                        state <= DONE;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
