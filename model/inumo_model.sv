`timescale 1ns / 1ps

// Real-number model of the modulator, one clock cycle at a time. Phase 1 is clk high: the
// input and X1 are sampled when clk falls, the comparators decide on U + 2 X1 + X2, and both
// integrators settle over phase 2 until clk rises. Voltages are differential, in volts.

module inumo_model (
    input  logic       clk,
    input  logic       rst,
    output logic [3:0] t,
    output logic [3:0] e
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.141592653589793;

    // loop figures, the ideal loop unless a parameter file sets them
    real vref = 0.6;
    real ota1_gain = 1.0e12;
    real ota2_gain = 1.0e12;
    real ota1_bandwidth_hz = 0.0;
    real ota2_bandwidth_hz = 0.0;
    real ota1_slew_v_per_s = 1.0e30;
    real ota2_slew_v_per_s = 1.0e30;
    real integration_time = 350.0e-9;
    real cu1_p [0:3];
    real cu1_n [0:3];
    real cf1_p = 1.6e-12;
    real cf1_n = 1.6e-12;
    real cs2_p = 0.4e-12;
    real cs2_n = 0.4e-12;
    real cf2_p = 0.4e-12;
    real cf2_n = 0.4e-12;
    real trip [0:3];
    real ff_u = 1.0;
    real ff_x1 = 2.0;
    real ff_x2 = 1.0;
    real temperature_k = 300.0;
    real ota1_noise_v2 = 0.0;
    real osr = 64.0;

    // stimulus and run options
    real dcin_fs;
    real amplitude_dbfs;
    integer signal_bin;
    integer period_samples;
    integer use_dc;
    integer noise_on;
    integer dwa_on;
    integer seed;
    integer start_code;

    // loop state
    real x1 = 0.0;
    real x2 = 0.0;
    real u = 0.0;
    real u_sampled = 0.0;
    real x1_sampled = 0.0;
    real y = 0.0;
    real sigma1 = 0.0;
    real sigma2 = 0.0;
    integer sample = 0;
    logic [3:0] e_dwa;
    logic [3:0] preset;

    dwa dwa (
        .clk(clk),
        .rst(rst),
        .t(t),
        .e(e_dwa)
    );

    assign e = dwa_on != 0 ? e_dwa : t;

    initial begin
        integer k;
        for (k = 0; k < 4; k = k + 1) begin
            cu1_p[k] = 0.4e-12;
            cu1_n[k] = 0.4e-12;
            trip[k] = 0.0;
        end

        use_dc = $value$plusargs("dcin=%f", dcin_fs);
        if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -2.0;
        if (!$value$plusargs("bin=%d", signal_bin)) signal_bin = 51;
        if (!$value$plusargs("samples=%d", period_samples)) period_samples = 65536;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
        if (!$value$plusargs("dwa=%d", dwa_on)) dwa_on = 1;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("start_code=%d", start_code)) start_code = 2;
        if (start_code < 0 || start_code > 4) $fatal(1, "inumo_model: start_code %0d outside 0..4", start_code);
        preset = 4'b1111 >> (4 - start_code);
        t = preset;
    end

    function automatic real sign(input real value);
        return value < 0.0 ? -1.0 : 1.0;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // linear settling at the closed-loop bandwidth, slewing first where the step asks for more
    // than the slew rate; the slew ends where the remaining error is slew times tau
    function automatic real settle(input real start, input real target, input real bandwidth,
                                   input real slew);
        real step;
        real tau;
        real slewing;
        step = target - start;
        if (bandwidth <= 0.0) return target;
        tau = 1.0 / (2.0 * PI * bandwidth);
        if (step * sign(step) <= slew * tau) return target - step * $exp(-integration_time / tau);
        slewing = step * sign(step) / slew - tau;
        if (slewing >= integration_time) return start + sign(step) * slew * integration_time;
        return target - sign(step) * slew * tau * $exp(-(integration_time - slewing) / tau);
    endfunction

    function automatic real stimulus(input integer index);
        if (use_dc) return dcin_fs * vref;
        return vref * $pow(10.0, amplitude_dbfs / 20.0) * $sin(2.0 * PI * signal_bin * index / period_samples);
    endfunction

    // noise as input-referred white sequences: kT/C of sampling and transfer on Cu1 and Cs2, and
    // ota1's in-band noise spread flat over the Nyquist band, so its in-band power is the .noise
    // figure, which is an estimate
    task automatic size_noise();
        real cs1;
        real cs2;
        integer k;
        cs1 = 0.0;
        for (k = 0; k < 4; k = k + 1) cs1 = cs1 + (cu1_p[k] + cu1_n[k]) / 2.0;
        cs2 = (cs2_p + cs2_n) / 2.0;
        sigma1 = $sqrt(4.0 * BOLTZMANN * temperature_k / cs1 + ota1_noise_v2 * osr);
        sigma2 = $sqrt(4.0 * BOLTZMANN * temperature_k / cs2);
        $display("inumo_model: noise %0s, kT/C %.3e V^2 and ota1 %.3e V^2 in band (ota1 an estimate from .noise)",
                 noise_on != 0 ? "on" : "off", 4.0 * BOLTZMANN * temperature_k / cs1 / osr, ota1_noise_v2);
    endtask

    initial begin
        #1;
        size_noise();
    end

    // sampling instant and strobe
    always @(negedge clk) begin
        u = stimulus(sample);
        u_sampled = u + (noise_on != 0 ? sigma1 * gaussian() : 0.0);
        x1_sampled = x1 + (noise_on != 0 ? sigma2 * gaussian() : 0.0);
        sample = sample + 1;
        y = ff_u * u + ff_x1 * x1 + ff_x2 * x2;
        if (rst)
            t <= preset;
        else
            t <= {y > 0.75 * vref + trip[3], y > 0.25 * vref + trip[2],
                  y > -0.25 * vref + trip[1], y > -0.75 * vref + trip[0]};
    end

    // integration in phase 2, on the element bits that the DAC used
    always @(posedge clk) begin
        real charge;
        real cs1;
        real cf1;
        real gain2;
        real cs2;
        real cf2;
        real target1;
        real target2;
        integer k;
        if (rst) begin
            x1 <= 0.0;
            x2 <= 0.0;
        end else begin
            charge = 0.0;
            cs1 = 0.0;
            cf1 = (cf1_p + cf1_n) / 2.0;
            for (k = 0; k < 4; k = k + 1) begin
                charge = charge + (cu1_p[k] / cf1_p + cu1_n[k] / cf1_n) / 2.0
                                  * (u_sampled - (e[k] ? vref : -vref));
                cs1 = cs1 + (cu1_p[k] + cu1_n[k]) / 2.0;
            end
            target1 = (x1 * (1.0 + 1.0 / ota1_gain) + charge) / (1.0 + (1.0 + cs1 / cf1) / ota1_gain);

            cs2 = (cs2_p + cs2_n) / 2.0;
            cf2 = (cf2_p + cf2_n) / 2.0;
            gain2 = (cs2_p / cf2_p + cs2_n / cf2_n) / 2.0;
            target2 = (x2 * (1.0 + 1.0 / ota2_gain) + gain2 * x1_sampled) / (1.0 + (1.0 + cs2 / cf2) / ota2_gain);

            x1 <= settle(x1, target1, ota1_bandwidth_hz, ota1_slew_v_per_s);
            x2 <= settle(x2, target2, ota2_bandwidth_hz, ota2_slew_v_per_s);
        end
    end

endmodule
