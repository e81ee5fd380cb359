`timescale 1ns / 1ps

module dwa_cosim (
    input  logic       clk,
    input  logic       rst,
    input  logic [3:0] t,
    output logic [3:0] e
);

    logic [3:0] element;

    dwa logic_block (.clk(clk), .rst(rst), .t(t), .e(element));

    // with d_cosim's own 1 ns this gives the routed logic's worst code-to-element delay, 1.07 ns
    // at the slow corner; d_cosim passes on only the output changes that lie ahead in Verilog
    // time, so this delay must not be zero
    assign #0.1 e = element;

    // a run taken up again after a solver stop has no reset, so it starts from the pointer
    // that the stopped run had at that time
    integer start;
    initial begin
        if ($value$plusargs("pointer=%d", start))
            logic_block.pointer = start[1:0];
    end

endmodule
