module tia_seq #(
    parameter int SMP_CYCLES = 92,
    parameter int CDS_CYCLES = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic phi_rst,
    input  logic phi_smp,
    output logic rst,
    output logic mid,
    output logic smp,
    output logic cds
);

    localparam int COUNT_BITS = $clog2(SMP_CYCLES);

    logic rst_meta, rst_sync;
    logic smp_meta, smp_sync, smp_seen;
    logic [COUNT_BITS-1:0] count;
    logic start;

    // synchronisers
    // Both chains are preset, so rst holds for two cycles after rst_n is released,
    // and only a rise of phi_smp seen after release can start a sample. The first
    // stages are then the only flops whose D can differ from the reset value at
    // release, so rst_n needs no synchroniser of its own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b1;
            rst_sync <= 1'b1;
            smp_meta <= 1'b1;
            smp_sync <= 1'b1;
            smp_seen <= 1'b1;
        end else begin
            rst_meta <= phi_rst;
            rst_sync <= rst_meta;
            smp_meta <= phi_smp;
            smp_sync <= smp_meta;
            smp_seen <= smp_sync;
        end
    end

    // reset and clamp guard
    // mid looks ahead at the first stage, so it opens one cycle before rst closes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst <= 1'b1;
            mid <= 1'b0;
        end else begin
            rst <= rst_sync;
            mid <= !(rst_meta || rst_sync || rst);
        end
    end

    // sample and clamp
    // rst_sync is the next value of rst, so gating smp with it keeps smp and rst apart
    // on every edge, including an early reset request.
    assign start = smp_sync && !smp_seen && !smp && !rst && !rst_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            smp   <= 1'b0;
            cds   <= 1'b0;
            count <= '0;
        end else if (rst_sync) begin
            smp   <= 1'b0;
            cds   <= 1'b0;
            count <= '0;
        end else if (start) begin
            smp   <= 1'b1;
            cds   <= 1'b1;
            count <= '0;
        end else if (smp) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(CDS_CYCLES - 1))
                cds <= 1'b0;
            if (count == COUNT_BITS'(SMP_CYCLES - 1)) begin
                smp   <= 1'b0;
                count <= '0;
            end
        end
    end

endmodule
