`timescale 1ns / 1ps

module tb_model_frames;

    localparam real PERIOD = 1000.0;
    localparam real FRAME = 100 * PERIOD;
    localparam real FIRST = 20 * PERIOD;
    localparam int MAX_FRAMES = 64;

    logic clk = 1'b0, rst_n = 1'b0, phi_rst = 1'b0, phi_smp = 1'b0;
    real el [1:4];
    real out1, out2, out3, out4;
    real current [0:MAX_FRAMES-1][1:4];
    int frames;

    dipico_tia_model dut (
        .vdd(1.8), .vss(0.0), .vcm(0.8),
        .el1(el[1]), .el2(el[2]), .el3(el[3]), .el4(el[4]),
        .out1(out1), .out2(out2), .out3(out3), .out4(out4),
        .clk(clk), .rst_n(rst_n), .phi_rst(phi_rst), .phi_smp(phi_smp)
    );

    // rising edges half a cycle after each frame start, as the bench phases assume
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // one line a frame: its four electrode currents in pA, applied from +1.5 us, the
    // middle of the macro benches' current edges
    task automatic read_stimulus(input string path);
        integer file, got;
        real value [1:4];
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb: cannot open %0s", path);
        frames = 0;
        while (!$feof(file)) begin
            got = $fscanf(file, "%f %f %f %f\n", value[1], value[2], value[3], value[4]);
            if (got != 4) $fatal(1, "tb: %0s line %0d is not four currents", path, frames + 1);
            if (frames == MAX_FRAMES) $fatal(1, "tb: more than %0d frames", MAX_FRAMES);
            for (int k = 1; k <= 4; k++) current[frames][k] = value[k];
            frames++;
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        for (int k = 1; k <= 4; k++) el[k] = 0.0;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "tb: no +stimulus=FILE");
        read_stimulus(path);
        #(FIRST - 7 * PERIOD) rst_n = 1'b1;
        for (int n = 0; n < frames; n++) begin
            #(FIRST + n * FRAME - $realtime);
            phi_rst = 1'b1;
            #(1.5 * PERIOD);
            for (int k = 1; k <= 4; k++) el[k] = current[n][k];
            #(2.5 * PERIOD) phi_rst = 1'b0;
            #(2 * PERIOD) phi_smp = 1'b1;
            #(88 * PERIOD) phi_smp = 1'b0;
        end
        #(FIRST + frames * FRAME + 1.5 * PERIOD - $realtime);
        for (int k = 1; k <= 4; k++) el[k] = 0.0;
        #(6 * PERIOD);
        $display("TB DONE %0d frames", frames);
        $finish;
    end

    // held outputs, 5 us into the next frame
    initial begin
        #(FIRST + FRAME + 5 * PERIOD);
        forever begin
            $display("held_f%0d = %0.9f %0.9f %0.9f %0.9f",
                     ($rtoi($realtime) - $rtoi(FIRST + FRAME + 5 * PERIOD)) / $rtoi(FRAME), out1, out2, out3, out4);
            #(FRAME);
        end
    end

endmodule
