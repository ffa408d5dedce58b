`timescale 1ns / 1ps

module tb_replay;

    localparam real PERIOD = 1000.0;
    localparam real FRAME = 100 * PERIOD;
    localparam real FIRST = 20 * PERIOD;
    localparam real STEP = 5000.0;
    localparam int MAX_SPIKES = 256;

    logic clk = 1'b0, rst_n = 1'b0, phi_rst = 1'b0, phi_smp = 1'b0;
    real el [1:4];
    real out1, out2, out3, out4;
    int frames;

    // spikes of each channel in time order, times in us and currents in pA
    int count [1:4];
    real onset [1:4][0:MAX_SPIKES-1];
    real foot_us [1:4][0:MAX_SPIKES-1];
    real foot_pa [1:4][0:MAX_SPIKES-1];
    real rise_us [1:4][0:MAX_SPIKES-1];
    real peak_pa [1:4][0:MAX_SPIKES-1];
    real decay_us [1:4][0:MAX_SPIKES-1];
    real extent_us [1:4][0:MAX_SPIKES-1];

    dipico_tia_model dut (
        .vdd(1.8), .vss(0.0), .vcm(0.8),
        .el1(el[1]), .el2(el[2]), .el3(el[3]), .el4(el[4]),
        .out1(out1), .out2(out2), .out3(out3), .out4(out4),
        .clk(clk), .rst_n(rst_n), .phi_rst(phi_rst), .phi_smp(phi_smp)
    );

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    task automatic read_spikes(input string path);
        integer file, got, channel, line;
        real values [0:6];
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "replay: cannot open %0s", path);
        for (int k = 1; k <= 4; k++) count[k] = 0;
        line = 0;
        while (!$feof(file)) begin
            line++;
            got = $fscanf(file, "%d %f %f %f %f %f %f %f\n", channel, values[0], values[1], values[2],
                          values[3], values[4], values[5], values[6]);
            if (got != 8 || channel < 1 || channel > 4)
                $fatal(1, "replay: %0s line %0d is not a spike", path, line);
            if (count[channel] == MAX_SPIKES) $fatal(1, "replay: too many spikes on channel %0d", channel);
            onset[channel][count[channel]] = values[0];
            foot_us[channel][count[channel]] = values[1];
            foot_pa[channel][count[channel]] = values[2];
            rise_us[channel][count[channel]] = values[3];
            peak_pa[channel][count[channel]] = values[4];
            decay_us[channel][count[channel]] = values[5];
            extent_us[channel][count[channel]] = values[6];
            count[channel]++;
        end
        $fclose(file);
    endtask

    // foot, linear rise, exponential decay
    function automatic real spike(input int k, input int i, input real t);
        real since;
        since = t - onset[k][i];
        if (since < 0.0 || since >= extent_us[k][i]) return 0.0;
        if (since < foot_us[k][i]) return foot_pa[k][i];
        since -= foot_us[k][i];
        if (since < rise_us[k][i])
            return foot_pa[k][i] + (peak_pa[k][i] - foot_pa[k][i]) * since / rise_us[k][i];
        return peak_pa[k][i] * $exp(-(since - rise_us[k][i]) / decay_us[k][i]);
    endfunction

    // electrode currents, each step taken at its midpoint
    // Between spikes the loop sleeps until the next onset, which lies on the step grid.
    initial begin
        int next [1:4];
        real t_us, wake_us;
        bit active;
        for (int k = 1; k <= 4; k++) begin
            el[k] = 0.0;
            next[k] = 0;
        end
        wait (frames > 0);
        forever begin
            t_us = ($realtime + 0.5 * STEP) / 1000.0;
            active = 1'b0;
            wake_us = FIRST / 1000.0 + (frames + 1) * FRAME / 1000.0;
            for (int k = 1; k <= 4; k++) begin
                while (next[k] < count[k] && t_us >= onset[k][next[k]] + extent_us[k][next[k]]) next[k]++;
                el[k] = next[k] < count[k] ? spike(k, next[k], t_us) : 0.0;
                if (next[k] < count[k]) begin
                    if (t_us >= onset[k][next[k]]) active = 1'b1;
                    else if (onset[k][next[k]] < wake_us) wake_us = onset[k][next[k]];
                end
            end
            if (active || wake_us * 1000.0 - $realtime < STEP) #(STEP);
            else #(wake_us * 1000.0 - $realtime);
        end
    end

    initial begin
        string path;
        if (!$value$plusargs("spikes=%s", path)) $fatal(1, "replay: no +spikes=FILE");
        read_spikes(path);
        if (!$value$plusargs("frames=%d", frames)) $fatal(1, "replay: no +frames=N");
        #(FIRST - 7 * PERIOD) rst_n = 1'b1;
        for (int n = 0; n < frames; n++) begin
            #(FIRST + n * FRAME - $realtime);
            phi_rst = 1'b1;
            #(4 * PERIOD) phi_rst = 1'b0;
            #(2 * PERIOD) phi_smp = 1'b1;
            #(88 * PERIOD) phi_smp = 1'b0;
        end
        #(FIRST + frames * FRAME + 6 * PERIOD - $realtime);
        $display("TB DONE %0d frames", frames);
        $finish;
    end

    // held outputs, 5 us into the next frame
    initial begin
        int n;
        n = 0;
        #(FIRST + FRAME + 5 * PERIOD);
        forever begin
            $display("held_f%0d = %0.9f %0.9f %0.9f %0.9f", n, out1, out2, out3, out4);
            n++;
            #(FRAME);
        end
    end

endmodule
