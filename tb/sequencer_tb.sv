`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 5.0;
    localparam int WAKE_CYCLES = 120;
    localparam int CLK_LEAD = 8;
    localparam int SYNC_EDGES = 3;     // rising edges from release to bias_en
    localparam int RESET_CYCLES = 200; // cycles watched for x and z after reset
    localparam int MIN_CHECKS = 3500;
    localparam int EXPECTED_WAKES = 11; // one hold release per scenario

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

        if (checks < MIN_CHECKS) begin
            $display("too few comparisons: %0d", checks);
            failures++;
        end
        if (wakes != EXPECTED_WAKES) begin
            $display("hold fell %0d times, expected %0d", wakes, EXPECTED_WAKES);
            failures++;
        end
        $display("failures = %0d", failures);
        finish_unknown_check();
    end

    // OUTPUTS AFTER RESET
    // Two more instances start from nothing, one reset by rst_n and one by pd,
    // and every output is sampled at every clock edge.
    logic rst_n_only = 1'b1;
    logic pd_only = 1'b0;
    logic [4:0] after_rst_n, after_pd;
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

    initial begin
        #1.1;
        rst_n_only = 1'b0;
        pd_only = 1'b1;
        watching = 1'b1;
        cycles(4);
        after_rise(0.7);
        rst_n_only = 1'b1;
        pd_only = 1'b0;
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
