// Power-down and wake-up sequencer of the hairzdac macro.
`timescale 1ns/1ps

module sequencer #(
    parameter int WAKE_CYCLES = 120,  // (200 ns reference restart + 300 ns bias settling) x 1.2 at 5 ns
    parameter int CLK_LEAD = 8        // clocked cycles to load the latches and prime the bootstrap capacitors
) (
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    output logic bias_en,
    output logic ref_en,
    output logic clk_en,
    output logic hold,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(WAKE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] LEAD_COUNT = COUNT_BITS'(WAKE_CYCLES - CLK_LEAD);

    typedef enum logic [1:0] {
        OFF  = 2'b00,
        WAKE = 2'b01,
        RUN  = 2'b10
    } state_t;

    logic                  reset_n;
    logic                  sync_enable;    // gate latches
    logic                  state_enable;
    logic                  launch_enable;
    logic                  sync_clk;       // gated clocks
    logic                  state_clk;
    logic                  launch_clk;
    logic [1:0]            release_sync;
    logic                  sync_reset_n;
    state_t                state;
    logic [COUNT_BITS-1:0] count;

    // A procedure rather than an assignment, so a reset that is already asserted at time zero
    // still reaches the flops in simulation. Their clocks are gated in reset, and no edge
    // would repair a missed one.
    always_comb
        reset_n = rst_n & ~pd;

    // SYNCHRONISER CLOCK GATE
    // This gate opens on the raw release, so its latch can go metastable when pd falls at a
    // rising clk edge. The short or late pulse that may follow reaches only the synchroniser,
    // whose second flop holds a steady 0, and every other flop stays in reset behind the
    // gates below, which open on the synchronised release.
    always_latch
        if (!clk)
            sync_enable = reset_n;

    assign sync_clk = clk & sync_enable;

    // RESET SYNCHRONISER
    always_ff @(posedge sync_clk or negedge reset_n) begin
        if (!reset_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign sync_reset_n = release_sync[1];

    // STATE CLOCK GATE
    always_latch
        if (!sync_clk)
            state_enable = sync_reset_n;

    assign state_clk = sync_clk & state_enable;

    // LAUNCH CLOCK GATE
    // The falling-edge flops have a gate of their own that holds their clock high when closed.
    // Sharing the state gate would hand them the falling edge that ends the pulse in progress
    // when pd rises in the high phase.
    always_latch
        if (sync_clk)
            launch_enable = sync_reset_n;

    assign launch_clk = sync_clk | ~launch_enable;

    // STATE AND COUNTER
    always_ff @(posedge state_clk or negedge sync_reset_n) begin
        if (!sync_reset_n) begin
            state   <= OFF;
            count   <= '0;
            bias_en <= 1'b0;
            ref_en  <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state   <= WAKE;
                    bias_en <= 1'b1;
                    ref_en  <= 1'b1;
                end
                WAKE: begin
                    if (count == LAST_COUNT)
                        state <= RUN;
                    else
                        count <= count + 1'b1;
                end
                RUN: ;
                default: state <= OFF;
            endcase
        end
    end

    // CLOCK ENABLE AND HOLD
    // Launched on the falling edge to gate whole pulses in the clock generator.
    always_ff @(negedge launch_clk or negedge sync_reset_n) begin
        if (!sync_reset_n) begin
            clk_en <= 1'b0;
            hold   <= 1'b1;
        end else begin
            clk_en <= state == RUN || (state == WAKE && count >= LEAD_COUNT);
            hold   <= state != RUN;
        end
    end

    // READY
    always_ff @(posedge state_clk or negedge sync_reset_n) begin
        if (!sync_reset_n)
            ready <= 1'b0;
        else
            ready <= ~hold;
    end

endmodule
