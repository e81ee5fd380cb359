`timescale 1ns / 1ps

module sinc3 (
    input  logic               clk,
    input  logic               rst,
    input  logic               ratio_32,
    input  logic        [3:0]  d,
    output logic signed [17:0] word,
    output logic               valid
);

    // 3 bits of level and 3 log2 32 of growth: a full-scale input at ratio 32 reaches 2^16
    localparam int WIDTH = 18;

    logic                    long_ratio;
    logic             [4:0]  phase;
    logic             [2:0]  count;
    logic signed      [2:0]  level;
    logic                    last;
    logic signed [WIDTH-1:0] integral1, integral2, integral3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    // the ratio pin passes only while rst is high, so it must be steady when rst falls
    always_latch
        if (rst)
            long_ratio <= ratio_32;

    // level -2 to +2
    assign count = {2'b00, d[0]} + {2'b00, d[1]} + {2'b00, d[2]} + {2'b00, d[3]};
    assign level = count - 3'd2;

    // integrators at the modulator rate, wrapping
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else begin
            integral1 <= integral1 + WIDTH'(level);
            integral2 <= integral2 + integral1;
            integral3 <= integral3 + integral2;
        end
    end

    // last cycle of each output period
    assign last = (phase[3:0] == 4'hf) && (phase[4] || !long_ratio);

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            phase <= '0;
        else
            phase <= phase + 5'd1;
    end

    // combs at the output rate
    assign comb1 = integral3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word <= '0;
            valid <= 1'b0;
        end else begin
            valid <= last;
            if (last) begin
                delay1 <= integral3;
                delay2 <= comb1;
                delay3 <= comb2;
                word <= comb3;
            end
        end
    end

endmodule
