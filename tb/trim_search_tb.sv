// ---------------------------------------------------------------------------
// trim_search_tb.sv : directed checks of the start-up search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_search_tb;

    localparam real PERIOD = 5000.0;
    localparam int  SETTLE = 4;
    localparam int  RESET  = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp = 1'b0;
    logic [5:0] thr = 6'd0;
    logic [5:0] code;
    logic       done;
    logic       sat;
    logic       arst;

    int failures = 0;
    int checks   = 0;
    int fire_below = 32;   // comparator fires while code < fire_below
    int falling_edges = 0;

    trim_search #(.SETTLE_SLOTS(SETTLE), .RESET_SLOTS(RESET)) dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .thr(thr),
        .code(code), .done(done), .sat(sat), .arst(arst)
    );

    // clock: rises 4.5 us into each slot, falls 2.0 us into the next
    initial begin
        #4500.0;
        forever begin
            clk = 1'b1; #(PERIOD / 2);
            clk = 1'b0; #(PERIOD / 2);
        end
    end

    always @(negedge clk) falling_edges++;

    // comparator: decides at the rising edge, latched until the next one
    always @(posedge clk) comp <= (code < fire_below);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s (code %0d done %0b sat %0b at %0t)", what, code, done, sat, $time);
        end
    endtask

    // falling edge at which arst last fell
    int arst_fall_edge = -1;
    always @(negedge arst) arst_fall_edge = falling_edges;

    // one search: reset, release at release_ns, wait for done, count the falling edges taken
    task automatic run_search(input real release_ns, input int target, input int threshold,
                              output int slots);
        int edges_at_release;
        rst_n = 1'b0;
        fire_below = target;
        thr = 6'(threshold);
        #10;
        check(((^{code, done, sat, arst}) !== 1'bx), "outputs known in reset");
        check(done == 1'b0 && code == 6'd32, "reset values");
        check(arst === 1'b1, "baseband reset held in reset");
        #(release_ns - $realtime);
        rst_n = 1'b1;
        edges_at_release = falling_edges;
        fork
            wait (done === 1'b1);
            #(200 * PERIOD);
        join_any
        disable fork;
        check(done === 1'b1, "done rises");
        check(((^{code, done, sat, arst}) !== 1'bx), "outputs known after search");
        check(arst === 1'b0, "baseband reset released before done");
        slots = falling_edges - edges_at_release;
        // two synchroniser edges, then RESET slots of the wait
        check(arst_fall_edge - edges_at_release == 2 + RESET,
              $sformatf("baseband reset released %0d edges after rst_n", arst_fall_edge - edges_at_release));
    endtask

    int slots, ref_slots;
    real   edges[2]      = '{7000.0, 4500.0};
    string edge_names[2] = '{"falling", "rising"};
    int expected;
    real base;

    initial begin
        rst_n = 1'b0;

        // null in range, no threshold: the largest firing code is kept
        base = 100 * PERIOD;
        run_search(base + 3250.0, 23, 0, slots);
        check(code == 6'd22 && sat == 1'b0, "null 22, thr 0");

        // threshold adds to the null
        base = base + 100 * PERIOD;
        run_search(base + 3250.0, 23, 10, slots);
        check(code == 6'd32 && sat == 1'b0, "null 22 + thr 10");

        // 50 + 20 clips at 63 in 7 bits and raises sat
        base = base + 100 * PERIOD;
        run_search(base + 3250.0, 51, 20, slots);
        check(code == 6'd63 && sat == 1'b1, "null 50 + thr 20 saturates");

        // null at either end raises sat
        base = base + 100 * PERIOD;
        run_search(base + 3250.0, 0, 0, slots);
        check(code == 6'd0 && sat == 1'b1, "null 0 flagged");
        base = base + 100 * PERIOD;
        run_search(base + 3250.0, 64, 0, slots);
        check(code == 6'd63 && sat == 1'b1, "null 63 flagged");

        // every code is found
        for (int target = 1; target < 64; target++) begin
            base = base + 100 * PERIOD;
            run_search(base + 3250.0, target, 0, slots);
            check(code == 6'(target - 1), $sformatf("null %0d", target - 1));
        end

        // release swept over +-100 ns around a falling edge, where the flops
        // sample, and around a rising edge: same code, same slots
        base = base + 100 * PERIOD;
        run_search(base + 3250.0, 40, 7, ref_slots);
        expected = code;
        foreach (edges[e]) begin
            for (int offset = -100; offset <= 100; offset += 5) begin
                base = base + 100 * PERIOD;
                run_search(base + edges[e] + offset, 40, 7, slots);
                check(code == 6'(expected) && slots == ref_slots,
                      $sformatf("release %0d ns from the %s edge", offset, edge_names[e]));
            end
        end

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
