`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 5.0;
    localparam int WAKE_CYCLES = 120;
    localparam int CLK_LEAD = 8;
    localparam int SYNC_EDGES = 3;     // rising edges from release to bias_en
    localparam int RESET_CYCLES = 200; // cycles watched for x and z after reset
    localparam int MIN_CHECKS = 9000;
    localparam int MIN_FREE_EDGES = 100; // clk rising edges while pd is high, over all scenarios
    localparam real HIGH_PHASE = 0.7;   // stimulus offsets after a rising edge
    localparam real LOW_PHASE = 3.1;

    // CLOCK
    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // DEVICE UNDER TEST
    logic pd = 1'b0;
    logic rst_n = 1'b1;
    logic bias_en, ref_en, clk_en, hold, ready;

    sequencer dut (
        .clk(clk), .pd(pd), .rst_n(rst_n),
        .bias_en(bias_en), .ref_en(ref_en), .clk_en(clk_en), .hold(hold), .ready(ready)
    );

    // REFERENCE MODEL
    // The model counts rising edges since the last release of pd and rst_n, and
    // places every output edge at a fixed half-cycle of that count.
    wire in_reset = pd || !rst_n;
    int rising_edges = 0;
    bit low_phase = 1'b0;

    always @(posedge in_reset) rising_edges = 0;

    always @(posedge clk) begin
        low_phase = 1'b0;
        if (!in_reset)
            rising_edges = rising_edges + 1;
    end

    always @(negedge clk) low_phase = 1'b1;

    function automatic logic [4:0] expected_outputs();
        int half_cycles;
        logic expect_bias, expect_clk_en, expect_hold, expect_ready;

        if (in_reset)
            return 5'b00010;
        half_cycles = 2 * rising_edges + (low_phase ? 1 : 0);
        expect_bias = rising_edges >= SYNC_EDGES;
        expect_clk_en = half_cycles >= 2 * (SYNC_EDGES + WAKE_CYCLES - CLK_LEAD) + 1;
        expect_hold = half_cycles < 2 * (SYNC_EDGES + WAKE_CYCLES) + 1;
        expect_ready = rising_edges >= SYNC_EDGES + WAKE_CYCLES + 1;
        return {expect_bias, expect_bias, expect_clk_en, expect_hold, expect_ready};
    endfunction

    // COMPARISON
    int failures = 0;
    int checks = 0;
    int wakes = 0;
    int expected_wakes = 0;
    bit checking = 1'b0;  // the outputs are unknown until the first reset

    task automatic compare(string where);
        logic [4:0] seen, wanted;

        seen = {bias_en, ref_en, clk_en, hold, ready};
        wanted = expected_outputs();
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("mismatch %s at %t: bias_en ref_en clk_en hold ready = %b, expected %b",
                         where, $realtime, seen, wanted);
        end
    endtask

    always @(clk) begin
        #(PERIOD / 4);
        if (checking)
            compare("mid-phase");
    end

    always @(posedge in_reset) begin
        #0.01;
        if (checking)
            compare("after reset assertion");
    end

    always @(negedge hold) if (checking && !in_reset) wakes++;

    // GATED CLOCK EDGES
    // Counted at the clocks of the gated flops. While pd is high a flop may see no active edge,
    // and a gated clock may make no move at all once clk has left the phase in which pd rose.
    // The only move allowed is the fall that ends a high pulse in progress. The same window on
    // clk itself must count edges, which shows that the window works.
    int clk_moves = 0;  // clk edges since pd rose
    int free_edges = 0;
    int gated_edges = 0;
    int early_edges = 0;

    always @(posedge pd) clk_moves = 0;
    always @(clk) if (pd) clk_moves++;
    always @(posedge clk) if (pd) free_edges++;

    task automatic gated_move(string name, bit active);
        if (pd && (active || clk_moves > 1)) begin
            gated_edges++;
            if (gated_edges <= 20)
                $display("%s at %t with pd high", name, $realtime);
        end
    endtask

    // The routed netlist has none of these nets, so its run checks the outputs only.
`ifndef GATE_LEVEL
    always @(posedge dut.sync_clk) gated_move("sync_clk rise", 1'b1);
    always @(negedge dut.sync_clk) gated_move("sync_clk fall", 1'b0);
    always @(posedge dut.state_clk) gated_move("state_clk rise", 1'b1);
    always @(negedge dut.state_clk) gated_move("state_clk fall", 1'b0);
    always @(posedge dut.launch_clk) gated_move("launch_clk rise", 1'b0);
    always @(negedge dut.launch_clk) gated_move("launch_clk fall", 1'b1);

    // Behind the synchroniser no flop may see an edge until the release.
    task automatic early_edge(string name);
        if (checking && dut.sync_reset_n !== 1'b1) begin
            early_edges++;
            if (early_edges <= 20)
                $display("%s at %t before the synchronised release", name, $realtime);
        end
    endtask

    always @(posedge dut.state_clk) early_edge("state_clk rise");
    always @(negedge dut.launch_clk) early_edge("launch_clk fall");
`endif

    // STIMULUS HELPERS
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic after_rise(real delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic full_wake();
        cycles(SYNC_EDGES + WAKE_CYCLES + 20);
        expected_wakes++;
    endtask

    typedef enum {IN_OFF, IN_WAKE, IN_LEAD, IN_RUN} stage_t;

    // Starts from RUN, reaches the stage, and pulses pd at the given offset after a rising edge.
    // A short pulse ends within the same clock phase, and a long one lasts six cycles.
    task automatic pd_pulse_in(stage_t stage, real offset, bit long_pulse);
        if (stage != IN_RUN) begin
            after_rise(HIGH_PHASE);
            pd = 1'b1;
            cycles(2);
            after_rise(LOW_PHASE);
            pd = 1'b0;
            case (stage)
                IN_OFF: cycles(1);
                IN_WAKE: cycles(40);
                IN_LEAD: cycles(SYNC_EDGES + WAKE_CYCLES - 5);
                default: ;
            endcase
        end

        after_rise(offset);
        pd = 1'b1;
        if (long_pulse) begin
            cycles(6);
            after_rise(offset);
        end else begin
            #1.0;
        end
        pd = 1'b0;
        full_wake();
    endtask

    // SCENARIOS
    initial begin
        $timeformat(-9, 2, " ns", 0);

        // reset
        after_rise(0.7);
        rst_n = 1'b0;
        checking = 1'b1;
        cycles(5);
        after_rise(0.7);
        rst_n = 1'b1;
        full_wake();

        // run, then pd during run
        cycles(10);
        after_rise(0.7);
        pd = 1'b1;
        cycles(6);
        after_rise(3.1);
        pd = 1'b0;
        full_wake();

        // pd pulse during wake restarts the count
        after_rise(0.7);
        pd = 1'b1;
        cycles(2);
        after_rise(0.7);
        pd = 1'b0;
        cycles(60);
        after_rise(3.1);
        pd = 1'b1;
        cycles(3);
        after_rise(0.7);
        pd = 1'b0;
        full_wake();

        // pd pulse after clk_en has risen
        after_rise(0.7);
        pd = 1'b1;
        cycles(2);
        after_rise(0.7);
        pd = 1'b0;
        cycles(SYNC_EDGES + WAKE_CYCLES - 4);
        after_rise(0.7);
        pd = 1'b1;
        after_rise(0.7);
        pd = 1'b0;
        full_wake();

        // rst_n during wake
        after_rise(3.1);
        rst_n = 1'b0;
        cycles(2);
        after_rise(0.7);
        rst_n = 1'b1;
        cycles(100);
        after_rise(0.7);
        rst_n = 1'b0;
        cycles(2);
        after_rise(3.1);
        rst_n = 1'b1;
        full_wake();

        // pd and rst_n together
        after_rise(0.7);
        pd = 1'b1;
        rst_n = 1'b0;
        cycles(3);
        after_rise(0.7);
        pd = 1'b0;
        rst_n = 1'b1;
        full_wake();

        after_rise(0.7);
        pd = 1'b1;
        rst_n = 1'b0;
        cycles(3);
        after_rise(0.7);
        rst_n = 1'b1;
        cycles(4);
        after_rise(3.1);
        pd = 1'b0;
        full_wake();

        after_rise(3.1);
        pd = 1'b1;
        #1.0;
        rst_n = 1'b0;
        cycles(3);
        after_rise(0.7);
        pd = 1'b0;
        cycles(4);
        after_rise(0.7);
        rst_n = 1'b1;
        full_wake();

        // pd shorter than a cycle, during run, in the high and the low phase
        after_rise(0.7);
        pd = 1'b1;
        #1.0;
        pd = 1'b0;
        full_wake();

        after_rise(2.8);
        pd = 1'b1;
        #0.3;
        pd = 1'b0;
        full_wake();

        // pd shorter than a cycle, across a rising edge during wake
        cycles(40);
        after_rise(4.5);
        pd = 1'b1;
        #1.0;
        pd = 1'b0;
        full_wake();

        // pd in every stage, at both phases, short and long
        for (int stage = IN_OFF; stage <= IN_RUN; stage++) begin
            pd_pulse_in(stage_t'(stage), HIGH_PHASE, 1'b0);
            pd_pulse_in(stage_t'(stage), LOW_PHASE, 1'b0);
            pd_pulse_in(stage_t'(stage), HIGH_PHASE, 1'b1);
            pd_pulse_in(stage_t'(stage), LOW_PHASE, 1'b1);
        end

        if (checks < MIN_CHECKS) begin
            $display("too few comparisons: %0d", checks);
            failures++;
        end
        if (wakes != expected_wakes) begin
            $display("hold fell %0d times, expected %0d", wakes, expected_wakes);
            failures++;
        end
        if (free_edges < MIN_FREE_EDGES) begin
            $display("only %0d clk edges counted while pd was high", free_edges);
            failures++;
        end
        failures += gated_edges + early_edges;
        $display("clk rising edges while pd is high: %0d", free_edges);
        $display("gated clock edges while pd is high: %0d", gated_edges);
        $display("gated clock edges before the synchronised release: %0d", early_edges);
        $display("comparisons: %0d", checks);
        $display("failures = %0d", failures);
        finish_unknown_check();
    end

    // OUTPUTS AFTER RESET
    // Three more instances start from nothing: one reset by rst_n, one by pd, and one powered up
    // with pd high from time zero, whose gated flops see no clock edge before the release. Every
    // output is sampled at every clock edge.
    logic rst_n_only = 1'b1;
    logic pd_only = 1'b0;
    logic pd_from_start = 1'b1;
    logic [4:0] after_rst_n, after_pd, after_power_up;
    int unknown_outputs = 0;
    int edges_watched = 0;
    bit watching = 1'b0;

    sequencer reset_by_rst_n (
        .clk(clk), .pd(1'b0), .rst_n(rst_n_only),
        .bias_en(after_rst_n[4]), .ref_en(after_rst_n[3]), .clk_en(after_rst_n[2]),
        .hold(after_rst_n[1]), .ready(after_rst_n[0])
    );

    sequencer reset_by_pd (
        .clk(clk), .pd(pd_only), .rst_n(1'b1),
        .bias_en(after_pd[4]), .ref_en(after_pd[3]), .clk_en(after_pd[2]),
        .hold(after_pd[1]), .ready(after_pd[0])
    );

    sequencer powered_up (
        .clk(clk), .pd(pd_from_start), .rst_n(1'b1),
        .bias_en(after_power_up[4]), .ref_en(after_power_up[3]), .clk_en(after_power_up[2]),
        .hold(after_power_up[1]), .ready(after_power_up[0])
    );

    initial begin
        #1.1;
        rst_n_only = 1'b0;
        pd_only = 1'b1;
        watching = 1'b1;
        cycles(4);
        after_rise(HIGH_PHASE);
        rst_n_only = 1'b1;
        pd_only = 1'b0;
        pd_from_start = 1'b0;
        cycles(RESET_CYCLES);
        watching = 1'b0;
    end

    always @(clk) begin
        if (watching) begin
            edges_watched++;
            for (int i = 0; i < 5; i++) begin
                if ($isunknown(after_rst_n[i]))
                    unknown_outputs++;
                if ($isunknown(after_pd[i]))
                    unknown_outputs++;
                if ($isunknown(after_power_up[i]))
                    unknown_outputs++;
            end
        end
    end

    task automatic finish_unknown_check();
        if (watching) begin
            $display("x and z watch still running");
            unknown_outputs++;
        end
        if (edges_watched < 2 * RESET_CYCLES) begin
            $display("x and z watch saw only %0d clock edges", edges_watched);
            unknown_outputs++;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

endmodule
