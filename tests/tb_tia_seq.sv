`timescale 1ns / 1ps

module tb_tia_seq;

    localparam real PERIOD = 1000.0;
    localparam real FRAME = 100 * PERIOD;
    localparam real SLACK = 5.0;

    // nominal model: 40 fF, hold gain 0.975 and level 0.3 V give 1.95 mV/pA
    localparam real CINT_FF = 40.0;
    localparam real HOLD_GAIN = 0.975;
    localparam real LEVEL_V = 0.3;
    localparam real MV_PER_PA = HOLD_GAIN * 80e-6 / (CINT_FF * 1e-15) * 1e-9;
    localparam real TOLERANCE_V = 1e-6;

    logic clk = 1'b0;
    logic rst_n, phi_rst, phi_smp;
    wire rst, mid, smp, cds;
    real current [1:4] = '{40.0, 100.0, 170.0, 240.0};
    real out [1:4];
    real out1, out2, out3, out4;

    dipico_tia_model #(.CINT_FF(CINT_FF), .HOLD_GAIN(HOLD_GAIN), .LEVEL_V(LEVEL_V)) dut (
        .vdd(1.8), .vss(0.0), .vcm(0.8),
        .el1(current[1]), .el2(current[2]), .el3(current[3]), .el4(current[4]),
        .out1(out1), .out2(out2), .out3(out3), .out4(out4),
        .clk(clk), .rst_n(rst_n), .phi_rst(phi_rst), .phi_smp(phi_smp)
    );

    // the sequencer inside the model drives the switches
    assign rst = dut.rst;
    assign mid = dut.mid;
    assign smp = dut.smp;
    assign cds = dut.cds;
    always @* out = '{out1, out2, out3, out4};

    int errors = 0;
    int full_seen = 0, cut_seen = 0, full_expected = 0, cut_expected = 0;
    bit clock_on = 1'b0;
    bit armed = 1'b0;
    real frame_start;
    integer seed = 20240;

    real t_phi_rst_rise = -1e9, t_phi_rst_fall = -1e9, t_phi_smp_rise = -1e9;
    real t_rst_rise = -1e9, t_rst_fall = -1e9, t_mid_fall = -1e9, t_mid_rise = -1e9;
    real t_smp_rise = -1e9, t_cds_rise = -1e9, t_cds_fall = -1e9, smp_latency = 0;

    task automatic fail(input string message);
        errors++;
        $display("ERROR at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic bit unknown(input logic [3:0] value);
        return ^value === 1'bx;
    endfunction

    task automatic check_outputs(input string when, input bit sampled);
        real expected;
        for (int k = 1; k <= 4; k++) begin
            expected = LEVEL_V + (sampled ? MV_PER_PA * 1e-3 * current[k] : 0.0);
            if (out[k] != out[k] || out[k] - expected > TOLERANCE_V || expected - out[k] > TOLERANCE_V)
                fail($sformatf("%s: out%0d = %0.6f V, expected %0.6f V", when, k, out[k], expected));
        end
    endtask

    // clock
    initial begin
        wait (clock_on);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // request edge times
    always @(posedge phi_rst) t_phi_rst_rise = $realtime;
    always @(negedge phi_rst) t_phi_rst_fall = $realtime;
    always @(posedge phi_smp) t_phi_smp_rise = $realtime;

    // invariants
    // The check waits 10 ps so that outputs switched by the same clock edge have all settled.
    always @(rst, mid, smp, cds) if (armed) begin
        #0.01;
        if (unknown({rst, mid, smp, cds}))
            fail($sformatf("unknown output rst=%b mid=%b smp=%b cds=%b", rst, mid, smp, cds));
        if (smp === 1'b1 && rst === 1'b1) fail("smp and rst both high");
        if (mid === 1'b1 && rst === 1'b1) fail("mid and rst both high");
        if (cds === 1'b1 && smp !== 1'b1) fail("cds high without smp");
    end

    always @(negedge clk) if (armed && unknown({rst, mid, smp, cds}))
        fail($sformatf("unknown output rst=%b mid=%b smp=%b cds=%b", rst, mid, smp, cds));

    // reset and clamp guard
    always @(posedge rst) begin
        t_rst_rise = $realtime;
        if (rst_n === 1'b1) begin
            if (mid !== 1'b0) fail("rst rose while mid high");
            if (t_rst_rise - t_mid_fall < PERIOD || t_rst_rise - t_mid_fall > 2 * PERIOD + SLACK)
                fail($sformatf("mid fell %0.3f ns before rst rose", t_rst_rise - t_mid_fall));
            if (t_rst_rise - t_phi_rst_rise < 2 * PERIOD || t_rst_rise - t_phi_rst_rise > 3 * PERIOD + SLACK)
                fail($sformatf("rst rose %0.3f ns after phi_rst", t_rst_rise - t_phi_rst_rise));
        end
    end

    always @(negedge rst) begin
        t_rst_fall = $realtime;
        if (t_phi_rst_fall > t_rst_rise
                && (t_rst_fall - t_phi_rst_fall < 2 * PERIOD || t_rst_fall - t_phi_rst_fall > 3 * PERIOD + SLACK))
            fail($sformatf("rst fell %0.3f ns after phi_rst", t_rst_fall - t_phi_rst_fall));
    end

    always @(negedge mid) t_mid_fall = $realtime;

    always @(posedge mid) begin
        t_mid_rise = $realtime;
        if (t_mid_rise - t_rst_fall != PERIOD)
            fail($sformatf("mid rose %0.3f ns after rst fell", t_mid_rise - t_rst_fall));
        if (t_rst_rise < t_mid_fall) fail("mid was low without an rst pulse");
    end

    // sample window
    always @(posedge smp) begin
        t_smp_rise = $realtime;
        smp_latency = t_smp_rise - t_phi_smp_rise;
        if (smp_latency < 2 * PERIOD || smp_latency > 3 * PERIOD + SLACK)
            fail($sformatf("smp rose %0.3f ns after phi_smp", smp_latency));
    end

    always @(posedge cds) begin
        t_cds_rise = $realtime;
        #0.01 check_outputs("clamp", 1'b0);
    end
    always @(negedge cds) t_cds_fall = $realtime;

    always @(negedge smp) begin
        real t_smp_fall;
        t_smp_fall = $realtime;
        #0.01;
        if (t_cds_rise != t_smp_rise) fail("cds did not rise with smp");
        if (rst_n !== 1'b1) begin
        end else if (t_smp_fall - t_smp_rise == 92 * PERIOD) begin
            full_seen++;
            if (t_cds_fall - t_cds_rise != 12 * PERIOD)
                fail($sformatf("cds high for %0.3f ns", t_cds_fall - t_cds_rise));
            if (t_smp_fall - t_cds_fall != 80 * PERIOD)
                fail($sformatf("window of %0.3f ns", t_smp_fall - t_cds_fall));
            check_outputs("held", 1'b1);
            $display("window %0.3f ns, smp rose %0.3f ns after phi_smp",
                     t_smp_fall - t_cds_fall, smp_latency);
        end else begin
            cut_seen++;
            if (rst !== 1'b1) fail($sformatf("smp ended after %0.3f ns without rst", t_smp_fall - t_smp_rise));
        end
    end

    // stimulus
    task automatic at(input real offset);
        real wait_time;
        wait_time = frame_start + offset - $realtime;
        if (wait_time < 0) begin
            fail("stimulus out of order");
        end else begin
            #(wait_time);
        end
    endtask

    task automatic frame(input real rst_rise, rst_fall, smp_rise, smp_fall);
        at(rst_rise);
        phi_rst = 1'b1;
        at(4 * PERIOD + rst_fall);
        phi_rst = 1'b0;
        at(6 * PERIOD + smp_rise);
        phi_smp = 1'b1;
        at(94 * PERIOD + smp_fall);
        phi_smp = 1'b0;
        full_expected++;
        frame_start += FRAME;
    endtask

    task automatic expect_reset_state(input string when);
        if ({rst, mid, smp, cds} !== 4'b1000)
            fail($sformatf("%s: rst=%b mid=%b smp=%b cds=%b", when, rst, mid, smp, cds));
    endtask

    real offsets[8] = '{0.0, 0.001, -0.001, 1.0, 250.0, 499.999, -250.0, -0.5};
    real jitter[4];

    initial begin
        phi_rst = 1'b0;
        phi_smp = 1'b0;
        rst_n = 1'bx;

        // power-up with no clock
        #5 rst_n = 1'b0;
        armed = 1'b1;
        #20 expect_reset_state("reset held, no clock");
        #5000 expect_reset_state("reset held, no clock");

        // reset held with the clock running
        #(10 * PERIOD - $realtime) clock_on = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_reset_state("reset held, clock running");
        end

        // release on a clock edge
        frame_start = 20 * PERIOD;
        at(-7 * PERIOD);
        rst_n = 1'b1;

        // request edges at several phases of clk
        foreach (offsets[i])
            frame(offsets[i], offsets[(i + 3) % 8],
                  offsets[(i + 5) % 8], offsets[(i + 1) % 8]);
        repeat (4) begin
            foreach (jitter[i]) jitter[i] = ($random(seed) % 1000) * 0.4999;
            frame(jitter[0], jitter[1], jitter[2], jitter[3]);
        end

        // phi_smp dropped early, then pulsed during smp
        at(0.0);              phi_rst = 1'b1;
        at(4 * PERIOD);       phi_rst = 1'b0;
        at(6 * PERIOD + 0.3); phi_smp = 1'b1;
        at(9 * PERIOD);       phi_smp = 1'b0;
        at(40 * PERIOD);      phi_smp = 1'b1;
        at(45 * PERIOD);      phi_smp = 1'b0;
        full_expected++;
        frame_start += FRAME;

        // reset requested while smp is high
        at(0.0);              phi_rst = 1'b1;
        at(4 * PERIOD);       phi_rst = 1'b0;
        at(6 * PERIOD);       phi_smp = 1'b1;
        at(50 * PERIOD + 0.7); phi_rst = 1'b1;
        at(54 * PERIOD);      phi_rst = 1'b0;
        at(94 * PERIOD);      phi_smp = 1'b0;
        cut_expected++;
        frame_start += FRAME;

        // reset requested in the first cycles of smp
        at(0.0);              phi_rst = 1'b1;
        at(4 * PERIOD);       phi_rst = 1'b0;
        at(6 * PERIOD);       phi_smp = 1'b1;
        at(10 * PERIOD);      phi_rst = 1'b1;
        at(12 * PERIOD);      phi_rst = 1'b0;
        at(94 * PERIOD);      phi_smp = 1'b0;
        cut_expected++;
        frame_start += FRAME;

        // phi_smp rising during reset starts no sample
        at(0.0);              phi_rst = 1'b1;
        at(1 * PERIOD);       phi_smp = 1'b1;
        at(4 * PERIOD);       phi_rst = 1'b0;
        at(94 * PERIOD);      phi_smp = 1'b0;
        frame_start += FRAME;

        frame(0.0, 0.0, 0.0, 0.0);

        // asynchronous reset during smp, released while phi_smp is still high
        at(0.0);              phi_rst = 1'b1;
        at(4 * PERIOD);       phi_rst = 1'b0;
        at(6 * PERIOD);       phi_smp = 1'b1;
        at(40 * PERIOD + 300.0); rst_n = 1'b0;
        #2 expect_reset_state("reset asserted during smp");
        at(42 * PERIOD + 500.0);
        expect_reset_state("reset held during smp");
        at(43 * PERIOD);      rst_n = 1'b1;
        at(94 * PERIOD);      phi_smp = 1'b0;
        frame_start += FRAME;

        frame(0.0, 0.0, 0.0, 0.0);
        frame(500.0, 500.0, 500.0, 500.0);

        at(20 * PERIOD);
        if (full_seen != full_expected)
            fail($sformatf("%0d full windows, expected %0d", full_seen, full_expected));
        if (cut_seen != cut_expected)
            fail($sformatf("%0d windows cut by rst, expected %0d", cut_seen, cut_expected));
        if (errors == 0) begin
            $display("TB PASS %0d full windows, %0d cut", full_seen, cut_seen);
            $finish;
        end
        $display("TB FAIL %0d errors", errors);
        $fatal(1);
    end

endmodule
