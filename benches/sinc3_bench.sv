`timescale 1ns / 1ps

module sinc3_bench;

    localparam real PERIOD = 781.25;
    localparam int RESET_CYCLES = 4;

    logic               clk = 1'b1;
    logic               rst = 1'b0;
    logic        [3:0]  d = 4'b0011;
    logic signed [17:0] word_16;
    logic signed [17:0] word_32;
    logic               valid_16;
    logic               valid_32;

    sinc3 decimator_16 (.clk(clk), .rst(rst), .ratio_32(1'b0), .d(d), .word(word_16), .valid(valid_16));
    sinc3 decimator_32 (.clk(clk), .rst(rst), .ratio_32(1'b1), .d(d), .word(word_32), .valid(valid_32));

    always #(PERIOD / 2) clk = ~clk;

    reg [8*512-1:0] stream_name;
    reg [8*512-1:0] words_16_name;
    reg [8*512-1:0] words_32_name;
    reg [8*256-1:0] header;
    int stream_file;
    int words_16_file;
    int words_32_file;
    int edges = 0;
    int driven = 0;
    int written_16 = 0;
    int written_32 = 0;

    always @(posedge clk) if (!rst) edges++;

    // each word with the count of rising edges since reset, in the middle of phase 2
    always @(negedge clk) begin
        if (!rst && valid_16 !== 1'b0) begin
            $fdisplay(words_16_file, "%0d %0d", edges, word_16);
            written_16++;
        end
        if (!rst && valid_32 !== 1'b0) begin
            $fdisplay(words_32_file, "%0d %0d", edges, word_32);
            written_32++;
        end
    end

    initial begin : run
        int code;

        if (!$value$plusargs("stream=%s", stream_name)) $fatal(1, "sinc3_bench: no +stream=FILE");
        if (!$value$plusargs("words_16=%s", words_16_name)) $fatal(1, "sinc3_bench: no +words_16=FILE");
        if (!$value$plusargs("words_32=%s", words_32_name)) $fatal(1, "sinc3_bench: no +words_32=FILE");
        stream_file = $fopen(stream_name, "r");
        if (stream_file == 0) $fatal(1, "sinc3_bench: cannot open %0s", stream_name);
        words_16_file = $fopen(words_16_name, "w");
        words_32_file = $fopen(words_32_name, "w");
        if (words_16_file == 0 || words_32_file == 0) $fatal(1, "sinc3_bench: cannot write the word files");
        void'($fgets(header, stream_file));

        // rst rises before the first edge and falls early in a phase 2; each code is set 20 ns
        // after clk falls, as the comparator latches do
        #1 rst = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk);
        #12 rst = 1'b0;
        #8;
        while ($fscanf(stream_file, "%d\n", code) == 1) begin
            if (code < 0 || code > 4) $fatal(1, "sinc3_bench: code %0d outside 0..4", code);
            d = 4'b1111 >> (4 - code);
            driven++;
            @(negedge clk);
            #20;
        end

        $fclose(stream_file);
        $fclose(words_16_file);
        $fclose(words_32_file);
        $display("sinc3_bench: %0d words at ratio 16, %0d at ratio 32", written_16, written_32);
        $display("cycles = %0d", driven);
        $finish;
    end

endmodule
