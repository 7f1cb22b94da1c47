// ---------------------------------------------------------------------------
// trim_search_cosim.sv : trim_search with one input and one output vector
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps ports bit by bit, and some hosts reorder named ports, so the
// logic is seen through one vector each way.
module trim_search_cosim #(
    parameter int SETTLE_SLOTS = 20,
    parameter int RESET_SLOTS  = 4
) (
    input  logic [8:0] din,    // {thr[5:0], comp, rst_n, clk}
    output logic [8:0] dout    // {arst, sat, done, code[5:0]}
);

    trim_search #(.SETTLE_SLOTS(SETTLE_SLOTS), .RESET_SLOTS(RESET_SLOTS)) u_search (
        .clk   (din[0]),
        .rst_n (din[1]),
        .comp  (din[2]),
        .thr   (din[8:3]),
        .code  (dout[5:0]),
        .done  (dout[6]),
        .sat   (dout[7]),
        .arst  (dout[8])
    );

endmodule
