// Santrip sequencer testbench

`timescale 1ns / 1ps

module santrip_sequencer_tb;

    // The clock rises in slot 0 and falls in slot HALF of each cycle. Inputs
    // move only in the other slots, so no input ever races a clock edge.
    localparam int PERIOD = 20;
    localparam int HALF = PERIOD / 2;
    localparam int RANDOM_CYCLES = 4000;
    localparam int SHOWN_MISMATCHES = 20;
    localparam int NEVER = -1;

    // Slots of an input change next to each edge
    localparam int AFTER_RISE = 1;
    localparam int BEFORE_FALL = HALF - 1;
    localparam int AFTER_FALL = HALF + 1;
    localparam int BEFORE_RISE = PERIOD - 1;

    typedef enum int {STANDBY, PREPARE, READ, WRITE} phase_t;

    typedef struct packed {
        int          en_at;
        logic        en_to;
        int          mode_at;
        logic        mode_to;
        int          we_at;
        logic        we_to;
        int          addr_at;
        logic [3:0]  addr_to;
        int          din_at;
        logic [15:0] din_to;
        int          assert_at;
        int          release_at;
    } plan_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic        mode = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;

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

    // Reference state
    // The model keeps what the macro was told at each edge, and derives the
    // phase enables from the phase table rather than from gate equations.
    bit          model_known = 1'b0;
    logic        armed;
    logic        robust;
    logic        writing;
    logic        driving;
    logic [3:0]  address;
    logic [15:0] data;

    int seed = 20513;
    int cycle = 0;
    int checks = 0;
    int failures = 0;
    int writes = 0;
    int reads = 0;
    int standby_cycles = 0;
    int en_moves[PERIOD];
    int mode_moves[PERIOD];
    int asserts_high = 0;
    int asserts_low = 0;
    int releases_high = 0;
    int releases_low = 0;

    // Clear the model
    task automatic model_clear();
        model_known = 1'b1;
        armed = 1'b0;
        robust = 1'b0;
        writing = 1'b0;
        driving = 1'b0;
        address = '0;
        data = '0;
    endtask

    // Apply a rising edge to the model
    task automatic model_rise();
        if (!rst_n || !model_known)
            return;
        if (armed && we)
            data = din;
        driving = armed && we;
        writing = we;
        address = addr;
        if (armed)
            if (we)
                writes++;
            else
                reads++;
        else
            standby_cycles++;
    endtask

    // Apply a falling edge to the model
    task automatic model_fall();
        if (!rst_n || !model_known)
            return;
        armed = en;
        robust = mode;
    endtask

    function automatic phase_t phase();
        if (!armed)
            return STANDBY;
        if (!clk)
            return PREPARE;
        if (writing)
            return WRITE;
        return READ;
    endfunction

    // Compare one output
    task automatic expect_bits(string name, logic [15:0] seen, logic [15:0] wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= SHOWN_MISMATCHES)
                $display("mismatch at %0.1f ns, cycle %0d: %s is %h, model %h",
                         $realtime, cycle, name, seen, wanted);
        end
    endtask

    // Compare every output with the model
    task automatic check_outputs();
        phase_t now;
        if (!model_known)
            return;
        now = phase();
        expect_bits("sa_en", sa_en, now != STANDBY);
        expect_bits("clk_c", clk_c, now == READ || now == WRITE);
        expect_bits("rwl_en", rwl_en, now == READ);
        expect_bits("wwl_en", wwl_en, now == WRITE);
        expect_bits("wdrv_en", wdrv_en, driving);
        expect_bits("mode_q", mode_q, robust);
        expect_bits("addr_q", addr_q, address);
        expect_bits("din_q", din_q, data);
    endtask

    function automatic plan_t quiet();
        plan_t plan;
        plan.en_at = NEVER;
        plan.mode_at = NEVER;
        plan.we_at = NEVER;
        plan.addr_at = NEVER;
        plan.din_at = NEVER;
        plan.assert_at = NEVER;
        plan.release_at = NEVER;
        plan.en_to = 1'b0;
        plan.mode_to = 1'b0;
        plan.we_to = 1'b0;
        plan.addr_to = '0;
        plan.din_to = '0;
        return plan;
    endfunction

    function automatic int random_below(int limit);
        return {$random(seed)} % limit;
    endfunction

    // Pick a slot away from both clock edges, often right beside one
    function automatic int random_slot();
        int slot;
        case (random_below(3))
            0: begin
                int beside[4] = '{AFTER_RISE, BEFORE_FALL, AFTER_FALL, BEFORE_RISE};
                return beside[random_below(4)];
            end
            default: begin
                slot = 1 + random_below(PERIOD - 2);
                return slot >= HALF ? slot + 1 : slot;
            end
        endcase
    endfunction

    // Run one clock cycle of a plan
    task automatic run_cycle(plan_t plan);
        for (int slot = 0; slot < PERIOD; slot++) begin
            if (slot == 0) begin
                clk = 1'b1;
                model_rise();
            end else if (slot == HALF) begin
                clk = 1'b0;
                model_fall();
            end else begin
                if (plan.assert_at == slot) begin
                    rst_n = 1'b0;
                    model_clear();
                    if (clk)
                        asserts_high++;
                    else
                        asserts_low++;
                end
                if (plan.release_at == slot) begin
                    rst_n = 1'b1;
                    if (clk)
                        releases_high++;
                    else
                        releases_low++;
                end
                if (plan.en_at == slot) begin
                    if (en !== plan.en_to)
                        en_moves[slot]++;
                    en = plan.en_to;
                end
                if (plan.mode_at == slot) begin
                    if (mode !== plan.mode_to)
                        mode_moves[slot]++;
                    mode = plan.mode_to;
                end
                if (plan.we_at == slot)
                    we = plan.we_to;
                if (plan.addr_at == slot)
                    addr = plan.addr_to;
                if (plan.din_at == slot)
                    din = plan.din_to;
            end
            #0.5;
            check_outputs();
            #0.5;
        end
        cycle++;
    endtask

    // Build a cycle with random data
    function automatic plan_t random_data(plan_t plan);
        plan.addr_at = random_slot();
        plan.addr_to = random_below(16);
        plan.din_at = random_slot();
        plan.din_to = random_below(65536);
        return plan;
    endfunction

    // Build a random cycle
    function automatic plan_t random_plan();
        plan_t plan = random_data(quiet());
        if (random_below(3) == 0) begin
            plan.en_at = random_slot();
            plan.en_to = random_below(4) != 0;
        end
        if (random_below(3) == 0) begin
            plan.mode_at = random_slot();
            plan.mode_to = random_below(2);
        end
        if (random_below(2) == 0) begin
            plan.we_at = random_slot();
            plan.we_to = random_below(2);
        end
        if (!rst_n)
            plan.release_at = random_slot();
        else if (random_below(60) == 0)
            plan.assert_at = random_slot();
        return plan;
    endfunction

    // Sweep one of EN and MODE around every edge
    task automatic sweep_edges(bit sweep_mode);
        int positions[4] = '{AFTER_RISE, BEFORE_FALL, AFTER_FALL, BEFORE_RISE};
        plan_t plan;
        foreach (positions[index]) begin
            for (int step = 0; step < 8; step++) begin
                plan = random_data(quiet());
                plan.we_at = random_slot();
                plan.we_to = step[1];
                if (sweep_mode) begin
                    plan.mode_at = positions[index];
                    plan.mode_to = step[0];
                    plan.en_at = random_slot();
                    plan.en_to = 1'b1;
                end else begin
                    plan.en_at = positions[index];
                    plan.en_to = !step[0];
                    plan.mode_at = random_slot();
                    plan.mode_to = step[2];
                end
                run_cycle(plan);
            end
        end
    endtask

    // Assert and release reset in each pair of phases
    task automatic sweep_reset();
        int assert_slots[2] = '{HALF / 2, HALF + HALF / 2};
        int release_slots[2] = '{HALF / 2 + 2, HALF + HALF / 2 + 2};
        plan_t plan;
        foreach (assert_slots[a]) begin
            foreach (release_slots[r]) begin
                plan = random_data(quiet());
                plan.en_at = AFTER_RISE;
                plan.en_to = 1'b1;
                plan.we_at = BEFORE_RISE;
                plan.we_to = 1'b1;
                run_cycle(plan);
                plan = random_data(quiet());
                plan.assert_at = assert_slots[a];
                run_cycle(plan);
                plan = random_data(quiet());
                plan.release_at = release_slots[r];
                run_cycle(plan);
                run_cycle(random_data(quiet()));
                run_cycle(random_data(quiet()));
            end
        end
    endtask

    // Run a write, a read and standby
    task automatic directed_access();
        plan_t plan;
        plan = quiet();
        plan.en_at = HALF / 2;
        plan.en_to = 1'b1;
        plan.mode_at = HALF / 2;
        plan.mode_to = 1'b1;
        plan.we_at = HALF + 3;
        plan.we_to = 1'b1;
        plan.addr_at = HALF + 3;
        plan.addr_to = 4'h5;
        plan.din_at = HALF + 3;
        plan.din_to = 16'hA5C3;
        run_cycle(plan);
        plan = quiet();
        plan.we_at = HALF + 3;
        plan.we_to = 1'b0;
        plan.addr_at = HALF + 3;
        plan.addr_to = 4'hA;
        plan.din_at = HALF + 3;
        plan.din_to = 16'h1234;
        run_cycle(plan);
        run_cycle(plan);
        plan = quiet();
        plan.en_at = HALF / 2;
        plan.en_to = 1'b0;
        plan.we_at = HALF + 3;
        plan.we_to = 1'b1;
        plan.din_at = HALF + 3;
        plan.din_to = 16'hFFFF;
        for (int step = 0; step < 4; step++)
            run_cycle(plan);
    endtask

    // Count empty coverage bins as failures
    task automatic require(string what, int count);
        $display("  %-34s %0d", what, count);
        if (count == 0) begin
            failures++;
            $display("coverage hole: %s never happened", what);
        end
    endtask

    initial begin
        plan_t plan;
        void'($value$plusargs("seed=%d", seed));
        $display("sequencer bench: seed %0d", seed);
        foreach (en_moves[slot]) begin
            en_moves[slot] = 0;
            mode_moves[slot] = 0;
        end

        // Start from reset asserted in the high phase
        plan = quiet();
        plan.assert_at = HALF / 2;
        run_cycle(plan);
        plan = quiet();
        plan.release_at = HALF + 2;
        run_cycle(plan);

        // Run the directed sequences
        directed_access();
        $display("directed access done: %0d cycles, %0d checks", cycle, checks);
        sweep_edges(1'b0);
        sweep_edges(1'b1);
        $display("edge sweeps done: %0d cycles, %0d checks", cycle, checks);
        sweep_reset();
        $display("reset sweep done: %0d cycles, %0d checks", cycle, checks);

        // Run the random cycles
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            run_cycle(random_plan());
            if ((step + 1) % 1000 == 0)
                $display("random cycles: %0d run, %0d cycles, %0d checks",
                         step + 1, cycle, checks);
        end

        // Report coverage
        $display("coverage:");
        require("writes", writes);
        require("reads", reads);
        require("standby cycles", standby_cycles);
        require("EN moves after the rising edge", en_moves[AFTER_RISE]);
        require("EN moves before the falling edge", en_moves[BEFORE_FALL]);
        require("EN moves after the falling edge", en_moves[AFTER_FALL]);
        require("EN moves before the rising edge", en_moves[BEFORE_RISE]);
        require("MODE moves after the rising edge", mode_moves[AFTER_RISE]);
        require("MODE moves before the falling edge", mode_moves[BEFORE_FALL]);
        require("MODE moves after the falling edge", mode_moves[AFTER_FALL]);
        require("MODE moves before the rising edge", mode_moves[BEFORE_RISE]);
        require("resets asserted with CLK high", asserts_high);
        require("resets asserted with CLK low", asserts_low);
        require("resets released with CLK high", releases_high);
        require("resets released with CLK low", releases_low);

        $display("cycles run: %0d, checks made: %0d", cycle, checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
