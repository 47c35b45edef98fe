`timescale 1ns / 1ps

// Gain and power-down sequencer for the two TERDA paths. A path leaves power-down three clocks
// after its enable rises, once it has been down for at least REST_CYCLES clocks, waits
// WAKE_CYCLES clocks, and then walks its thermometer code one step per clock toward the target.
// Dropping the enable raises pd and clears the gain bits at once, without a clock. The clock is
// gated off by a kit clock-gate cell while both paths are disabled and idle, so it may keep
// running in power-down.
//
// Both waits are counted in clocks and assume the 20 MHz clock (50 ns). WAKE_CYCLES = 12 waits
// 0.6 us, against a slowest measured wake-up of 0.51 us (ss_cold), and REST_CYCLES = 8 holds pd
// for 0.4 us, against a slowest measured power-down entry of 0.24 us (ss_cold). For another
// clock, scale both by its frequency over 20 MHz and round up, for example 30 and 20 at 50 MHz.
module terda_sequencer #(
    parameter int WAKE_CYCLES = 12,
    parameter int REST_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en1,
    input  logic       en2,
    input  logic [2:0] target1,
    input  logic [2:0] target2,
    output logic       pd1,
    output logic [3:0] g1,
    output logic       pd2,
    output logic [3:0] g2,
    output logic       ready
);

    logic gated_clk;
    logic busy1, busy2;
    logic done1, done2;

    // GATE is taken from the raw enables so that a stopped clock restarts. A runt GCLK pulse
    // when an enable rises next to a clock edge can only upset synchronizer first stages,
    // because every other flop then has D equal to Q. The clock also runs during reset, so
    // that every flop sees an edge with its reset low and a simulation starts without unknowns.
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(~rst_n | en1 | en2 | busy1 | busy2)
    );

    terda_sequencer_path #(.WAKE_CYCLES(WAKE_CYCLES), .REST_CYCLES(REST_CYCLES)) path1 (
        .clk   (gated_clk),
        .rst_n (rst_n),
        .en    (en1),
        .target(target1),
        .pd    (pd1),
        .g     (g1),
        .busy  (busy1),
        .done  (done1)
    );

    terda_sequencer_path #(.WAKE_CYCLES(WAKE_CYCLES), .REST_CYCLES(REST_CYCLES)) path2 (
        .clk   (gated_clk),
        .rst_n (rst_n),
        .en    (en2),
        .target(target2),
        .pd    (pd2),
        .g     (g2),
        .busy  (busy2),
        .done  (done2)
    );

    // Ready needs at least one enabled path, and every enabled path done
    assign ready = (en1 | en2) & (~en1 | done1) & (~en2 | done2);

endmodule


// One path: enable synchronizer, power-down hold, wake-up wait and code walk
module terda_sequencer_path #(
    parameter int WAKE_CYCLES = 12,
    parameter int REST_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] target,
    output logic       pd,
    output logic [3:0] g,
    output logic       busy,
    output logic       done
);

    localparam int WAIT_BITS = $clog2(WAKE_CYCLES + 1);
    localparam int REST_BITS = $clog2(REST_CYCLES + 1);

    logic                 en_meta, en_sync, awake, wake;
    logic [REST_BITS-1:0] rested;
    logic                 run;
    logic [2:0]           target_meta, target_sync, target_last, target_held;
    logic [WAIT_BITS-1:0] waited;
    logic [3:0]           code;
    logic [3:0]           goal;
    logic                 step, up, down;
    logic                 settled;

    // Enable synchronizer and awake flag, cleared asynchronously while en is low. A low pulse
    // on en of any length therefore raises pd and restarts the wait.
    wire clear_n = rst_n & en;

    assign wake = en_sync & (rested == REST_BITS'(REST_CYCLES));

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            awake   <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
            if (wake)
                awake <= 1'b1;
        end
    end

    // Power-down hold. A short low pulse on en would otherwise give a pd pulse shorter than the
    // power-down entry of the analog path, which then wakes from a half-discharged vc. The count
    // starts from 0 at reset, so the path is also held down for REST_CYCLES after reset. It is
    // cleared on the edge that wakes the path, because en may fall before the next edge, and a
    // count left at REST_CYCLES then let the path wake again three clocks later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rested <= '0;
        else if (awake || wake)
            rested <= '0;
        else if (rested != REST_BITS'(REST_CYCLES))
            rested <= rested + 1'b1;
    end

    // Gating with en raises pd and clears the lines at once, even before the first clock
    assign run = en & awake;
    assign pd  = ~run;

    // Target synchronizer. The three bits are not sampled together, so a change that straddles
    // an edge can read as a code that was never set (011 to 100 read as 000). A target is only
    // taken once two successive synchronized samples agree.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            target_meta <= 3'd0;
            target_sync <= 3'd0;
            target_last <= 3'd0;
            target_held <= 3'd0;
        end else begin
            target_meta <= target;
            target_sync <= target_meta;
            target_last <= target_sync;
            if (target_sync == target_last)
                target_held <= target_sync;
        end
    end

    // Codes 5 to 7 count as 4
    always_comb begin
        case (target_held)
            3'd0:    goal = 4'b0000;
            3'd1:    goal = 4'b0001;
            3'd2:    goal = 4'b0011;
            3'd3:    goal = 4'b0111;
            default: goal = 4'b1111;
        endcase
    end

    // The first step lands on the edge WAKE_CYCLES clocks after pd fell
    assign step = awake & (waited >= WAIT_BITS'(WAKE_CYCLES - 1));
    assign up   = |(goal & ~code);
    assign down = |(code & ~goal);

    // Wake-up wait and code walk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            waited <= '0;
            code   <= 4'b0000;
        end else if (!awake) begin
            waited <= '0;
            code   <= 4'b0000;
        end else begin
            if (waited != WAIT_BITS'(WAKE_CYCLES))
                waited <= waited + 1'b1;
            if (step && up)
                code <= {code[2:0], 1'b1};
            else if (step && down)
                code <= {1'b0, code[3:1]};
        end
    end

    // Walk finished, one clock after the last step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settled <= 1'b0;
        else
            settled <= awake & (waited == WAIT_BITS'(WAKE_CYCLES)) & (code == goal)
                     & (target_sync == target_held) & (target_last == target_held);
    end

    // The target pin is compared as well, so ready falls with a target change at once and
    // stays low until the walk to the new target ends.
    assign g    = run ? code : 4'b0000;
    assign done = run & settled & (target == target_held);
    assign busy = (|waited) | (|code) | (rested != REST_BITS'(REST_CYCLES));

endmodule
