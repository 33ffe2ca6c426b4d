// OKALO control logic for co-simulation
`timescale 1ns / 1ps

// d_cosim hands a vector over with its most significant bit first in the
// instance's node list, so the bits below read in the order of that list.
module okalo_ctrl_cosim (
    input  logic [14:0] pins_in,
    output logic [7:0]  pins_out
);

    logic       clk, rst_n, enable_req, mode_req, div2;
    logic [9:0] target;
    logic       en, mode, fs, vtune_hold, ready;
    logic [2:0] code;

    assign {clk, rst_n, enable_req, mode_req, target, div2} = pins_in;
    assign pins_out = {en, mode, fs, code, vtune_hold, ready};

    // Divide the first latch's output by 16, as the rest of the PLL's prescaler does
    logic [3:0] prescaler = '0;

    always_ff @(posedge div2)
        prescaler <= prescaler + 4'd1;

    okalo_ctrl control (
        .clk(clk),
        .rst_n(rst_n),
        .enable_req(enable_req),
        .mode_req(mode_req),
        .target(target),
        .div_clk(prescaler[3]),
        .en(en),
        .mode(mode),
        .fs(fs),
        .code(code),
        .vtune_hold(vtune_hold),
        .ready(ready)
    );

endmodule
