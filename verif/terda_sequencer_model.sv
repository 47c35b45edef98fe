`timescale 1ns / 1ps

// Cycle-level reference of one sequencer path for the self-checking testbench, written from the
// required behaviour and the timing that the RTL header states. It runs on the free clock,
// because the gate may only stop the clock while nothing would change. Counters are plain
// integers and the gain code is a number from 0 to 4.
module terda_sequencer_path_model #(
    parameter int WAKE_CYCLES = 12,
    parameter int REST_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] target,
    output logic       pd,
    output logic [3:0] g,
    output logic       done,
    output logic       idle
);

    // clocks since en was seen high, up to the synchronizer depth
    int enabled_clocks;
    bit awake;
    int down_clocks;
    int awake_clocks;
    int code;
    int accepted;
    int samples[3];
    bit walk_settled;

    function automatic int level(int value);
        return value > 4 ? 4 : value;
    endfunction

    function automatic logic [3:0] thermometer(int value);
        return 4'((1 << value) - 1);
    endfunction

    task automatic clear_all();
        enabled_clocks = 0;
        awake = 0;
        down_clocks = 0;
        awake_clocks = 0;
        code = 0;
        accepted = 0;
        foreach (samples[index]) samples[index] = 0;
        walk_settled = 0;
    endtask

    initial clear_all();

    always @(negedge rst_n) clear_all();

    // en low drops the path at once, whatever the clock does
    always @(negedge en) begin
        if (rst_n) begin
            enabled_clocks = 0;
            awake = 0;
            code = 0;
            awake_clocks = 0;
        end
    end

    always @(posedge clk) begin
        bit wake;
        bit agreed;
        int goal;

        if (rst_n) begin
            // state before this edge decides
            goal   = level(accepted);
            agreed = samples[1] == samples[2] && samples[2] == accepted;
            wake   = en && !awake && enabled_clocks >= 2 && down_clocks >= REST_CYCLES;
            walk_settled = awake && awake_clocks >= WAKE_CYCLES && code == goal && agreed;

            // walk, one step a clock once the wait is over
            if (awake) begin
                awake_clocks = awake_clocks + 1;
                if (awake_clocks >= WAKE_CYCLES) begin
                    if (code < goal)
                        code = code + 1;
                    else if (code > goal)
                        code = code - 1;
                end
            end

            // power-down hold, counted from the moment pd rises
            if (awake || wake)
                down_clocks = 0;
            else if (down_clocks < REST_CYCLES)
                down_clocks = down_clocks + 1;

            if (wake) begin
                awake = 1;
                awake_clocks = 0;
                code = 0;
            end

            if (en && enabled_clocks < 2)
                enabled_clocks = enabled_clocks + 1;

            // two synchronizer stages, then two agreeing samples
            if (samples[1] == samples[2])
                accepted = samples[1];
            samples[2] = samples[1];
            samples[1] = samples[0];
            samples[0] = target;
        end
    end

    assign pd   = !(en && awake);
    assign g    = pd ? 4'b0000 : thermometer(code);
    assign done = !pd && walk_settled && target == 3'(accepted);
    assign idle = !awake && down_clocks >= REST_CYCLES && code == 0;

endmodule


module terda_sequencer_model #(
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
    output logic       ready,
    output logic       idle
);

    logic done1, done2, idle1, idle2;

    terda_sequencer_path_model #(.WAKE_CYCLES(WAKE_CYCLES), .REST_CYCLES(REST_CYCLES)) path1 (
        .clk, .rst_n, .en(en1), .target(target1), .pd(pd1), .g(g1), .done(done1), .idle(idle1)
    );

    terda_sequencer_path_model #(.WAKE_CYCLES(WAKE_CYCLES), .REST_CYCLES(REST_CYCLES)) path2 (
        .clk, .rst_n, .en(en2), .target(target2), .pd(pd2), .g(g2), .done(done2), .idle(idle2)
    );

    assign ready = (en1 || en2) && (!en1 || done1) && (!en2 || done2);
    assign idle  = idle1 && idle2;

endmodule
