`timescale 1ns / 1ps

module dwa_reset;

    localparam real PERIOD = 781.25;

    logic       clk = 1'b1;
    logic       rst = 1'b0;
    logic [3:0] t = 4'bxxxx;
    logic [3:0] e;

    dwa dut (.clk(clk), .rst(rst), .t(t), .e(e));

    always #(PERIOD / 2) clk = ~clk;

    int cycles = 1024;
    int seed = 1;
    int unknown = 0;
    int checked = 0;

    // a new thermometer code each cycle, set after clk falls as the comparator latches do
    always @(negedge clk) begin
        #20;
        if (!$isunknown(t) || rst)
            t = 4'b1111 >> ($urandom % 5);
    end

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        // pointer and inputs unknown, clock already running
        repeat (3) @(negedge clk);
        #12 rst = 1'b1;
        repeat (4) @(negedge clk);
        #12 rst = 1'b0;

        // every output bit, twice a cycle
        repeat (cycles) begin
            @(posedge clk);
            #(PERIOD / 4);
            for (int k = 0; k < 4; k++) if ($isunknown(e[k])) unknown++;
            @(negedge clk);
            #(PERIOD / 4);
            for (int k = 0; k < 4; k++) if ($isunknown(e[k])) unknown++;
            checked++;
        end

        $display("cycles = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
