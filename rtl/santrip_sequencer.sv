// Santrip sequencer

module santrip_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic        mode,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        clk_c,
    output logic        sa_en,
    output logic        mode_q,
    output logic        wdrv_en,
    output logic        rwl_en,
    output logic        wwl_en
);

    logic en_f;
    logic we_q;
    logic write_next;
    logic din_clk;

    // Sample enable and mode for the coming low phase
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_f   <= 1'b0;
            mode_q <= 1'b0;
        end else begin
            en_f   <= en;
            mode_q <= mode;
        end
    end

    // Register the access at the rising edge
    assign write_next = en_f & we;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            we_q    <= 1'b0;
            addr_q  <= '0;
            wdrv_en <= 1'b0;
        end else begin
            we_q    <= we;
            addr_q  <= addr;
            wdrv_en <= write_next;
        end
    end

    // Load write data on write edges only
    santrip_clock_gate din_gate (
        .clk      (clk),
        .enable   (write_next),
        .gated_clk(din_clk)
    );

    always_ff @(posedge din_clk or negedge rst_n) begin
        if (!rst_n)
            din_q <= '0;
        else
            din_q <= din;
    end

    // Form the phase enables
    // en_f only moves while clk is low, so clk_c cannot glitch. The race
    // between clk and we_q at the rising edge is removed by the row decoder,
    // which delays only rising edges.
    assign sa_en  = en_f;
    assign clk_c  = clk & en_f;
    assign rwl_en = clk & en_f & ~we_q;
    assign wwl_en = clk & en_f & we_q;

endmodule

// Latch-based clock gate
// SANTRIP_KIT_CELLS selects the kit's integrated gate for synthesis, because
// the mapper would otherwise build it from a latch and an AND gate.
module santrip_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SANTRIP_KIT_CELLS
    sg13g2_lgcp_1 gate_cell (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(enable)
    );
`else
    logic enable_held;

    always_latch begin
        if (!clk)
            enable_held = enable;
    end

    assign gated_clk = clk & enable_held;
`endif

endmodule
