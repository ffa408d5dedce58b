`timescale 1ns / 1ps

module dipico_tia_model #(
    parameter real CINT_FF = 40.0,
    parameter real HOLD_GAIN = 0.975,
    parameter real LEVEL_V = 0.3,
    parameter real NOISE_PA = 0.0,
    parameter int SEED = 1
) (
    input real vdd,
    input real vss,
    input real vcm,
    input real el1,
    input real el2,
    input real el3,
    input real el4,
    output real out1,
    output real out2,
    output real out3,
    output real out4,
    input logic clk,
    input logic rst_n,
    input logic phi_rst,
    input logic phi_smp
);

    wire rst, mid, smp, cds;

    tia_seq sequencer (
        .clk(clk), .rst_n(rst_n), .phi_rst(phi_rst), .phi_smp(phi_smp),
        .rst(rst), .mid(mid), .smp(smp), .cds(cds)
    );

    // parameters of each channel
    real cint_ff [1:4];
    real leak_pa [1:4];
    real offset_mv [1:4];
    real memory_pct [1:4];
    real hold_gain [1:4];
    real level_v [1:4];
    real xtalk_pct [1:4][1:4];
    real noise_pa;
    integer noise_seed;

    // window state
    real drive [1:4];
    real charge [1:4];
    real signal [1:4];
    real previous [1:4];
    real held [1:4];
    real window_start, last_event;
    bit integrating = 1'b0;

    task automatic set_parameter(input string name, input real value);
        bit found;
        found = 1'b0;
        for (int k = 1; k <= 4; k++) begin
            if (name == $sformatf("cint_ff_ch%0d", k)) begin cint_ff[k] = value; found = 1'b1; end
            if (name == $sformatf("leak_pa_ch%0d", k)) begin leak_pa[k] = value; found = 1'b1; end
            if (name == $sformatf("offset_mv_ch%0d", k)) begin offset_mv[k] = value; found = 1'b1; end
            if (name == $sformatf("memory_pct_ch%0d", k)) begin memory_pct[k] = value; found = 1'b1; end
            if (name == $sformatf("hold_gain_ch%0d", k)) begin hold_gain[k] = value; found = 1'b1; end
            if (name == $sformatf("level_v_ch%0d", k)) begin level_v[k] = value; found = 1'b1; end
            for (int j = 1; j <= 4; j++)
                if (j != k && name == $sformatf("xtalk_pct_ch%0d_from_ch%0d", k, j)) begin
                    xtalk_pct[k][j] = value;
                    found = 1'b1;
                end
        end
        if (name == "noise_pa") begin noise_pa = value; found = 1'b1; end
        if (name == "seed") begin noise_seed = $rtoi(value); found = 1'b1; end
        if (!found) $fatal(1, "model: unknown parameter %0s", name);
    endtask

    task automatic read_parameters(input string path);
        integer file, got, line;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %0s", path);
        line = 0;
        while (!$feof(file)) begin
            line++;
            got = $fscanf(file, "%s = %f\n", name, value);
            if (got == 2) set_parameter(name, value);
            else if (got > 0 || !$feof(file)) $fatal(1, "model: %0s line %0d is not name = number", path, line);
        end
        $fclose(file);
    endtask

    // nominal values, then the file
    initial begin
        string path;
        for (int k = 1; k <= 4; k++) begin
            cint_ff[k] = CINT_FF;
            leak_pa[k] = 0.0;
            offset_mv[k] = 0.0;
            memory_pct[k] = 0.0;
            hold_gain[k] = HOLD_GAIN;
            level_v[k] = LEVEL_V;
            for (int j = 1; j <= 4; j++) xtalk_pct[k][j] = 0.0;
            drive[k] = 0.0;
            charge[k] = 0.0;
            previous[k] = 0.0;
            held[k] = LEVEL_V;
        end
        noise_pa = NOISE_PA;
        noise_seed = SEED;
        if ($value$plusargs("params=%s", path)) read_parameters(path);
        for (int k = 1; k <= 4; k++) held[k] = level_v[k];
        if ($test$plusargs("print_params")) begin
            for (int k = 1; k <= 4; k++) begin
                $display("param cint_ff_ch%0d = %0.6g", k, cint_ff[k]);
                $display("param leak_pa_ch%0d = %0.6g", k, leak_pa[k]);
                $display("param offset_mv_ch%0d = %0.6g", k, offset_mv[k]);
                $display("param memory_pct_ch%0d = %0.6g", k, memory_pct[k]);
                $display("param hold_gain_ch%0d = %0.6g", k, hold_gain[k]);
                $display("param level_v_ch%0d = %0.6g", k, level_v[k]);
                for (int j = 1; j <= 4; j++)
                    if (j != k) $display("param xtalk_pct_ch%0d_from_ch%0d = %0.6g", k, j, xtalk_pct[k][j]);
            end
            $display("param noise_pa = %0.6g", noise_pa);
            $display("param seed = %0d", noise_seed);
        end
        last_event = $realtime;
        publish();
    end

    // charge over the window
    // The electrode currents are taken as constant between their events, so each
    // event first books the charge of the interval that it ends, then reads the ports.
    // Reading them here also catches values set at time 0, before the block below waits.
    task automatic advance();
        real seconds;
        seconds = ($realtime - last_event) * 1e-9;
        if (integrating)
            for (int k = 1; k <= 4; k++) charge[k] += drive[k] * 1e-12 * seconds;
        last_event = $realtime;
        drive[1] = el1;
        drive[2] = el2;
        drive[3] = el3;
        drive[4] = el4;
    endtask

    // swing of int since the window start, charge terms only
    function automatic real swing(input int k);
        real elapsed, total;
        elapsed = ($realtime - window_start) * 1e-9;
        total = (charge[k] - leak_pa[k] * 1e-12 * elapsed) / (cint_ff[k] * 1e-15);
        for (int j = 1; j <= 4; j++)
            if (j != k) total += xtalk_pct[k][j] / 100.0 * charge[j] / (cint_ff[j] * 1e-15);
        return total;
    endfunction

    task automatic publish();
        real level [1:4];
        for (int k = 1; k <= 4; k++)
            level[k] = integrating ? level_v[k] + hold_gain[k] * swing(k) : held[k];
        out1 = vss + level[1];
        out2 = vss + level[2];
        out3 = vss + level[3];
        out4 = vss + level[4];
    endtask

    always @(el1, el2, el3, el4) begin
        advance();
        if (integrating) publish();
    end

    // clamp, then the window from the fall of cds to the fall of smp
    always @(posedge cds) begin
        for (int k = 1; k <= 4; k++) held[k] = level_v[k];
        publish();
    end

    always @(negedge cds) if (smp === 1'b1) begin
        advance();
        for (int k = 1; k <= 4; k++) charge[k] = 0.0;
        window_start = $realtime;
        integrating = 1'b1;
        publish();
    end

    always @(negedge smp) if (integrating) begin
        real window, noise;
        advance();
        window = ($realtime - window_start) * 1e-9;
        for (int k = 1; k <= 4; k++) begin
            signal[k] = swing(k);
            noise = noise_pa * 1e-12 * window / (cint_ff[k] * 1e-15) * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            held[k] = level_v[k] + hold_gain[k] * (signal[k] + offset_mv[k] * 1e-3
                                                    + memory_pct[k] / 100.0 * previous[k] + noise);
            previous[k] = signal[k];
        end
        integrating = 1'b0;
        publish();
    end

endmodule
