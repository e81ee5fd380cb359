`timescale 1ns / 1ps

module dwa_bench;

    localparam real PERIOD = 781.25;
    localparam int RESET_CYCLES = 8;

    logic       clk = 1'b1;
    logic       rst = 1'b1;
    logic [3:0] t;
    logic [3:0] e;

    inumo_model model (.clk(clk), .rst(rst), .t(t), .e(e));

    always #(PERIOD / 2) clk = ~clk;

    int cycles = 4096;
    int failures = 0;
    int checked = 0;

    function automatic int ones(input logic [3:0] bits);
        return int'(bits[0]) + int'(bits[1]) + int'(bits[2]) + int'(bits[3]);
    endfunction

    // uses of each element since reset, and the range that each pairwise difference of those
    // counts has taken; a window in which one element is used two more times than another
    // shows up as a range above one, and the range restarts after each failure
    int used[4];
    int low[4][4];
    int high[4][4];
    int seen[5];
    int toggles = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("dwa_bench: cycle %0d: %s (t %b, e %b, pointer %0d)", checked, what, t, e, model.dwa.pointer);
    endtask

    initial begin : run
        int count;
        int last_count;
        int last_pointer;
        int expected;
        int difference;
        int levels;
        logic [3:0] last_t;

        void'($value$plusargs("cycles=%d", cycles));
        foreach (used[k]) used[k] = 0;
        foreach (low[j, k]) begin
            low[j][k] = 0;
            high[j][k] = 0;
        end
        foreach (seen[k]) seen[k] = 0;

        // reset through the first cycles, released early in a phase 2
        repeat (RESET_CYCLES) @(negedge clk);
        #12 rst = 1'b0;
        #(PERIOD / 4 - 12);
        last_count = 0;
        last_pointer = 0;

        // every check is made in the middle of phase 2, where the dac uses e, and the first
        // one in the phase 2 of the release
        repeat (cycles) begin
            if (checked > 0) begin
                @(negedge clk);
                #(PERIOD / 4);
            end
            checked++;

            if ($isunknown(t) || $isunknown(e) || $isunknown(model.dwa.pointer)) begin
                fail("unknown value");
                continue;
            end

            count = ones(t);
            seen[count]++;
            if (checked > 1) toggles += ones(t ^ last_t);
            last_t = t;

            if (ones(e) != count)
                fail($sformatf("e holds %0d ones against %0d in t", ones(e), count));

            expected = (last_pointer + last_count) % 4;
            if (model.dwa.pointer != expected)
                fail($sformatf("pointer moved from %0d by %0d to %0d", last_pointer, last_count, model.dwa.pointer));

            foreach (used[k]) used[k] += int'(e[k]);
            for (int j = 0; j < 4; j++)
                for (int k = j + 1; k < 4; k++) begin
                    difference = used[j] - used[k];
                    if (difference < low[j][k]) low[j][k] = difference;
                    if (difference > high[j][k]) high[j][k] = difference;
                    if (high[j][k] - low[j][k] > 1) begin
                        fail($sformatf("elements %0d and %0d differ by two uses in a window", j, k));
                        low[j][k] = difference;
                        high[j][k] = difference;
                    end
                end

            last_count = count;
            last_pointer = model.dwa.pointer;
        end

        // a quiet input would leave the rotation unexercised
        levels = 0;
        foreach (seen[k]) if (seen[k] > 0) levels++;
        if (levels < 3) begin
            failures++;
            $display("dwa_bench: only %0d of the five levels appeared", levels);
        end
        if (checked != cycles) begin
            failures++;
            $display("dwa_bench: %0d of %0d cycles checked", checked, cycles);
        end

        $display("dwa_bench: cycles with 0 to 4 ones in t: %0d %0d %0d %0d %0d", seen[0], seen[1], seen[2], seen[3], seen[4]);
        $display("dwa_bench: uses of elements 0 to 3: %0d %0d %0d %0d", used[0], used[1], used[2], used[3]);
        $display("cycles = %0d", checked);
        $display("t_toggles_per_bit_cycle = %.4f", toggles / (4.0 * (checked - 1)));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
