// ---------------------------------------------------------------------------
// trim_search.sv : start-up offset search and threshold adder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_search #(
    parameter int SETTLE_SLOTS = 20,
    parameter int RESET_SLOTS  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [5:0] thr,
    output logic [5:0] code,
    output logic       done,
    output logic       sat,
    output logic       arst
);

    // The comparator decides at the rising edge and holds dout in its latch, so
    // every register here moves on the falling edge. The code then changes only
    // while clk is low, half a period before the next decision.

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_int_n = rst_sync[1];

    // sequencer
    typedef enum logic [1:0] {SETTLE, SEARCH, HOLD} state_t;

    localparam int SETTLE_BITS = $clog2(SETTLE_SLOTS + 1);

    state_t                 state;
    logic [SETTLE_BITS-1:0] settle_count;
    logic [5:0]             trial;
    logic [5:0]             kept;
    logic [6:0]             sum;

    // A fire means the trip point still lies below zero input, so the trial
    // bit stays set and the code climbs.
    assign kept = comp ? code : (code & ~trial);
    assign sum  = {1'b0, kept} + {1'b0, thr};

    always_ff @(negedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            trial        <= 6'b100000;
            code         <= 6'b100000;
            done         <= 1'b0;
            sat          <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (settle_count == SETTLE_BITS'(SETTLE_SLOTS))
                        state <= SEARCH;
                    else
                        settle_count <= settle_count + 1'b1;
                end

                SEARCH: begin
                    if (trial == 6'b000001) begin
                        // 7-bit sum, so a large threshold clips instead of wrapping
                        code  <= sum[6] ? 6'd63 : sum[5:0];
                        sat   <= sum[6] || (kept == 6'd0) || (kept == 6'd63);
                        done  <= 1'b1;
                        state <= HOLD;
                    end else begin
                        code  <= kept | (trial >> 1);
                        trial <= trial >> 1;
                    end
                end

                default: state <= HOLD;
            endcase
        end
    end

    // baseband reset
    // Held from reset through the first RESET_SLOTS slots of the wait, while
    // the detector bias comes up. The analog side delays its release into
    // clock-low.
    always_ff @(negedge clk or negedge rst_int_n) begin
        if (!rst_int_n) arst <= 1'b1;
        else            arst <= (state == SETTLE) && (32'(settle_count) + 1 < RESET_SLOTS);
    end

endmodule
