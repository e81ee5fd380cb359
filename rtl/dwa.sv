`timescale 1ns / 1ps

module dwa (
    input  logic       clk,
    input  logic       rst,
    input  logic [3:0] t,
    output logic [3:0] e
);

    logic [1:0] pointer;
    logic [2:0] count;

    // ones in the thermometer code
    assign count = {2'b00, t[0]} + {2'b00, t[1]} + {2'b00, t[2]} + {2'b00, t[3]};

    // the pointer moves at the start of phase 1, after the DAC has used E in phase 2,
    // so E follows T combinationally through the strobe-to-p2d gap
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            pointer <= 2'd0;
        else
            pointer <= pointer + count[1:0];
    end

    // element k takes bit k - pointer of T, modulo four
    logic [7:0] doubled;
    assign doubled = {t, t};
    assign e = doubled[7 - pointer -: 4];

endmodule
