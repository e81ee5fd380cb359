`timescale 1ns / 1ps

// runs the model from the preset start state and writes one line a cycle: code, X1 and X2
module inumo_model_tb;

    localparam real PERIOD = 781.25;
    localparam integer RESET_CYCLES = 3;

    logic clk = 1'b1;
    logic rst = 1'b1;
    logic [3:0] t;
    logic [3:0] e;
    integer samples;
    integer written = 0;
    integer out;
    reg [8*512-1:0] out_name;
    reg [8*512-1:0] params_name;

    inumo_model dut (
        .clk(clk),
        .rst(rst),
        .t(t),
        .e(e)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic read_params(input reg [8*512-1:0] name);
        integer fd;
        integer count;
        integer line;
        reg [8*64-1:0] key;
        real value;
        fd = $fopen(name, "r");
        if (fd == 0) $fatal(1, "inumo_model_tb: cannot open %0s", name);
        line = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", key, value);
            line = line + 1;
            if (count == -1) break;
            if (count != 2) $fatal(1, "inumo_model_tb: %0s line %0d is not 'key value'", name, line);
            case (key)
                "vref": dut.vref = value;
                "ota1_gain": dut.ota1_gain = value;
                "ota2_gain": dut.ota2_gain = value;
                "ota1_bandwidth_hz": dut.ota1_bandwidth_hz = value;
                "ota2_bandwidth_hz": dut.ota2_bandwidth_hz = value;
                "ota1_slew_v_per_s": dut.ota1_slew_v_per_s = value;
                "ota2_slew_v_per_s": dut.ota2_slew_v_per_s = value;
                "integration_time": dut.integration_time = value;
                "cu1_p0": dut.cu1_p[0] = value;
                "cu1_p1": dut.cu1_p[1] = value;
                "cu1_p2": dut.cu1_p[2] = value;
                "cu1_p3": dut.cu1_p[3] = value;
                "cu1_n0": dut.cu1_n[0] = value;
                "cu1_n1": dut.cu1_n[1] = value;
                "cu1_n2": dut.cu1_n[2] = value;
                "cu1_n3": dut.cu1_n[3] = value;
                "cf1_p": dut.cf1_p = value;
                "cf1_n": dut.cf1_n = value;
                "cs2_p": dut.cs2_p = value;
                "cs2_n": dut.cs2_n = value;
                "cf2_p": dut.cf2_p = value;
                "cf2_n": dut.cf2_n = value;
                "trip1": dut.trip[0] = value;
                "trip2": dut.trip[1] = value;
                "trip3": dut.trip[2] = value;
                "trip4": dut.trip[3] = value;
                "ff_u": dut.ff_u = value;
                "ff_x1": dut.ff_x1 = value;
                "ff_x2": dut.ff_x2 = value;
                "temperature_k": dut.temperature_k = value;
                "ota1_noise_v2": dut.ota1_noise_v2 = value;
                "osr": dut.osr = value;
                default: $fatal(1, "inumo_model_tb: %0s line %0d: unknown key %0s", name, line, key);
            endcase
        end
        $fclose(fd);
    endtask

    initial begin
        if ($value$plusargs("params=%s", params_name)) read_params(params_name);
        if (!$value$plusargs("samples=%d", samples)) samples = 65536;
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "inumo_model_tb: no +out=FILE");
        out = $fopen(out_name, "w");
        if (out == 0) $fatal(1, "inumo_model_tb: cannot write %0s", out_name);

        // reset falls at the start of a phase 2, so the first integration uses the preset code
        repeat (RESET_CYCLES) @(negedge clk);
        #12 rst = 1'b0;
    end

    always @(negedge clk) begin
        if (!rst) begin
            #1;
            $fdisplay(out, "%0d %.9e %.9e", $countones(t), dut.x1, dut.x2);
            written = written + 1;
            if (written == samples) begin
                $fclose(out);
                $finish;
            end
        end
    end

endmodule
