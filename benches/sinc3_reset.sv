`timescale 1ns / 1ps

module sinc3_reset;

    localparam real PERIOD = 781.25;

    logic               clk = 1'b1;
    logic               rst = 1'b0;
    logic        [3:0]  d = 4'bxxxx;
    logic               ratio_16 = 1'bx;
    logic               ratio_32 = 1'bx;
    logic signed [17:0] word_16;
    logic signed [17:0] word_32;
    logic               valid_16;
    logic               valid_32;

    sinc3 decimator_16 (.clk(clk), .rst(rst), .ratio_32(ratio_16), .d(d), .word(word_16), .valid(valid_16));
    sinc3 decimator_32 (.clk(clk), .rst(rst), .ratio_32(ratio_32), .d(d), .word(word_32), .valid(valid_32));

    always #(PERIOD / 2) clk = ~clk;

    int cycles = 1024;
    int seed = 1;
    int unknown = 0;
    int checked = 0;
    int strobes_16 = 0;
    int strobes_32 = 0;

    // a new thermometer code each cycle, set after clk falls as the comparator latches do
    always @(negedge clk) begin
        #20;
        if (!$isunknown(d) || rst)
            d = 4'b1111 >> ($urandom % 5);
    end

    task automatic count_unknown();
        for (int k = 0; k < 18; k++) begin
            if ($isunknown(word_16[k])) unknown++;
            if ($isunknown(word_32[k])) unknown++;
        end
        if ($isunknown(valid_16)) unknown++;
        if ($isunknown(valid_32)) unknown++;
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        // registers, inputs and ratio pins unknown, clock already running
        repeat (3) @(negedge clk);
        #12 rst = 1'b1;
        @(negedge clk);
        ratio_16 = 1'b0;
        ratio_32 = 1'b1;
        repeat (3) @(negedge clk);
        #12 rst = 1'b0;

        // the pins are read only under rst, so unknown pins after it must change nothing
        #100;
        ratio_16 = 1'bx;
        ratio_32 = 1'bx;

        // every output bit, twice a cycle
        repeat (cycles) begin
            @(posedge clk);
            #(PERIOD / 4);
            count_unknown();
            @(negedge clk);
            #(PERIOD / 4);
            count_unknown();
            if (valid_16 === 1'b1) strobes_16++;
            if (valid_32 === 1'b1) strobes_32++;
            checked++;
        end

        $display("sinc3_reset: %0d strobes at ratio 16, %0d at ratio 32", strobes_16, strobes_32);
        if (strobes_16 != cycles / 16 || strobes_32 != cycles / 32)
            $fatal(1, "sinc3_reset: strobes expected %0d and %0d: a ratio pin was not held", cycles / 16, cycles / 32);
        $display("cycles = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
