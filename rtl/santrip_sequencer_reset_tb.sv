// Santrip sequencer reset test

`timescale 1ns / 1ps

module santrip_sequencer_reset_tb;

    int unknown_low;
    int unknown_high;
    bit done_low;
    bit done_high;

    // Release reset in each clock phase, one sequencer each
    santrip_sequencer_reset_lane #(.RELEASE_HIGH(1'b0)) low_lane (
        .unknown(unknown_low),
        .done   (done_low)
    );

    santrip_sequencer_reset_lane #(.RELEASE_HIGH(1'b1)) high_lane (
        .unknown(unknown_high),
        .done   (done_high)
    );

    initial begin
        wait (done_low && done_high);
        $display("release in the low phase: %0d unknown output bits", unknown_low);
        $display("release in the high phase: %0d unknown output bits", unknown_high);
        $display("unknown_outputs = %0d", unknown_low + unknown_high);
        $finish(0);
    end

endmodule

module santrip_sequencer_reset_lane #(
    parameter bit RELEASE_HIGH = 1'b0
) (
    output int unknown,
    output bit done
);

    // The clock is unknown until CLOCK_START and then rises at every
    // multiple of PERIOD. Reset is released a quarter period after the
    // rising or the falling edge of cycle RELEASE_CYCLE. The high-phase lane
    // gets its first defined clock level only at that rising edge.
    localparam int PERIOD = 20;
    localparam int HALF = PERIOD / 2;
    localparam int ASSERT_AT = 5;
    localparam int DEFINED_AT = 45;
    localparam int RELEASE_CYCLE = 3;
    localparam int CLOCK_START = RELEASE_HIGH ? RELEASE_CYCLE * PERIOD : 30;
    localparam int RELEASE_AT = RELEASE_CYCLE * PERIOD + PERIOD / 4 + (RELEASE_HIGH ? 0 : HALF);
    localparam int END_AT = RELEASE_AT + 8 * PERIOD;
    localparam int OUTPUT_BITS = 6 + 4 + 16;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        en = 1'bx;
    logic        we = 1'bx;
    logic        mode = 1'bx;
    logic [3:0]  addr = 'x;
    logic [15:0] din = 'x;

    wire  [3:0]  addr_q;
    wire  [15:0] din_q;
    wire         clk_c;
    wire         sa_en;
    wire         mode_q;
    wire         wdrv_en;
    wire         rwl_en;
    wire         wwl_en;

    santrip_sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .we     (we),
        .mode   (mode),
        .addr   (addr),
        .din    (din),
        .addr_q (addr_q),
        .din_q  (din_q),
        .clk_c  (clk_c),
        .sa_en  (sa_en),
        .mode_q (mode_q),
        .wdrv_en(wdrv_en),
        .rwl_en (rwl_en),
        .wwl_en (wwl_en)
    );

    wire [OUTPUT_BITS-1:0] outputs = {din_q, addr_q, clk_c, sa_en, mode_q, wdrv_en, rwl_en, wwl_en};
    bit  [OUTPUT_BITS-1:0] seen_unknown = '0;
    int seed = RELEASE_HIGH ? 911 : 577;
    string lane = RELEASE_HIGH ? "high phase" : "low phase";

    // Name one output bit
    function automatic string bit_name(int index);
        string names[6] = '{"wwl_en", "rwl_en", "wdrv_en", "mode_q", "sa_en", "clk_c"};
        if (index < 6)
            return names[index];
        if (index < 10)
            return $sformatf("addr_q[%0d]", index - 6);
        return $sformatf("din_q[%0d]", index - 10);
    endfunction

    // Drive the clock once it is defined
    initial begin
        #CLOCK_START;
        forever begin
            clk = $time % PERIOD < HALF;
            #HALF;
        end
    end

    // Record every unknown output bit after reset is asserted
    initial begin
        #(ASSERT_AT + 0.5);
        while ($time < END_AT) begin
            for (int index = 0; index < OUTPUT_BITS; index++)
                if ($isunknown(outputs[index]) && !seen_unknown[index]) begin
                    seen_unknown[index] = 1'b1;
                    $display("%s: %s unknown at %0.1f ns (rst_n %b, clk %b)",
                             lane, bit_name(index), $realtime, rst_n, clk);
                end
            #1;
        end
    end

    // Assert reset with every input unknown, then release it
    initial begin
        unknown = 0;
        done = 1'b0;
        #ASSERT_AT rst_n = 1'b0;
        $display("%s: reset asserted at %0d ns with every input unknown", lane, ASSERT_AT);

        #(DEFINED_AT - ASSERT_AT);
        en = 1'b1;
        we = 1'b0;
        mode = 1'b0;
        addr = '0;
        din = '0;
        $display("%s: inputs defined at %0d ns", lane, DEFINED_AT);

        #(RELEASE_AT - DEFINED_AT) rst_n = 1'b1;
        $display("%s: reset released at %0d ns with clk %b", lane, RELEASE_AT, clk);

        // Run reads and writes after release
        while ($time < END_AT) begin
            #3;
            if ($time % HALF == 0)
                #1;
            en = $random(seed);
            we = $random(seed);
            mode = $random(seed);
            addr = $random(seed);
            din = $random(seed);
        end

        foreach (seen_unknown[index])
            unknown += seen_unknown[index];
        $display("%s: checked to %0d ns", lane, END_AT);
        done = 1'b1;
    end

endmodule
