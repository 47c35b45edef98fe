`timescale 1ns / 1ps

// Reset test of terda_sequencer with the kit's clock-gate model
module terda_sequencer_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  OUTPUT_BITS = 11;

    logic       clk;
    logic       rst_n;
    logic       en1, en2;
    logic [2:0] target1, target2;

    logic       pd1, pd2, ready;
    logic [3:0] g1, g2;

    terda_sequencer dut (
        .clk, .rst_n, .en1, .en2, .target1, .target2, .pd1, .g1, .pd2, .g2, .ready
    );

    bit clock_running;

    // A run that stops here prints no summary, which the bench reads as a failed run
    initial begin
        #100000;
        $display("watchdog: the scenarios did not finish");
        $finish;
    end

    initial begin
        clk = 1'bx;
        wait (clock_running);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Unknown output bits, after each edge and mid cycle once reset is released

    string scenario = "";
    bit    checking;
    int    unknown_bits;
    int    samples;
    int    total_unknown;
    int    scenario_count;
    bit    ready_seen;

    task automatic sample(string where);
        logic [OUTPUT_BITS-1:0] outputs;
        int count;
        if (!checking)
            return;
        outputs = {pd1, g1, pd2, g2, ready};
        count = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                count++;
        if (count > 0 && unknown_bits < 4)
            $display("  unknown in %s at %0.3f ns %s: pd1 %b g1 %b pd2 %b g2 %b ready %b",
                     scenario, $realtime, where, pd1, g1, pd2, g2, ready);
        unknown_bits += count;
        samples++;
        if (ready === 1'b1)
            ready_seen = 1;
    endtask

    always @(posedge clk) #1 sample("after the edge");
    always @(negedge clk) sample("mid cycle");

    task automatic begin_scenario(string name);
        scenario = name;
        unknown_bits = 0;
        samples = 0;
        ready_seen = 0;
    endtask

    task automatic end_scenario();
        checking = 0;
        $display("reset %s unknown_bits %0d samples %0d ready %0d", scenario, unknown_bits, samples,
                 ready_seen);
        total_unknown += unknown_bits;
        scenario_count++;
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    // Puts every flop of both paths back to X, as after power-up. Forced variables keep the
    // forced value after release until their next assignment.
    task automatic scramble();
        force dut.path1.en_meta = 1'bx;
        force dut.path1.en_sync = 1'bx;
        force dut.path1.awake = 1'bx;
        force dut.path1.rested = 'x;
        force dut.path1.target_meta = 'x;
        force dut.path1.target_sync = 'x;
        force dut.path1.target_last = 'x;
        force dut.path1.target_held = 'x;
        force dut.path1.waited = 'x;
        force dut.path1.code = 'x;
        force dut.path1.settled = 1'bx;
        force dut.path2.en_meta = 1'bx;
        force dut.path2.en_sync = 1'bx;
        force dut.path2.awake = 1'bx;
        force dut.path2.rested = 'x;
        force dut.path2.target_meta = 'x;
        force dut.path2.target_sync = 'x;
        force dut.path2.target_last = 'x;
        force dut.path2.target_held = 'x;
        force dut.path2.waited = 'x;
        force dut.path2.code = 'x;
        force dut.path2.settled = 1'bx;
        #0.1;
        release dut.path1.en_meta;
        release dut.path1.en_sync;
        release dut.path1.awake;
        release dut.path1.rested;
        release dut.path1.target_meta;
        release dut.path1.target_sync;
        release dut.path1.target_last;
        release dut.path1.target_held;
        release dut.path1.waited;
        release dut.path1.code;
        release dut.path1.settled;
        release dut.path2.en_meta;
        release dut.path2.en_sync;
        release dut.path2.awake;
        release dut.path2.rested;
        release dut.path2.target_meta;
        release dut.path2.target_sync;
        release dut.path2.target_last;
        release dut.path2.target_held;
        release dut.path2.waited;
        release dut.path2.code;
        release dut.path2.settled;
    endtask

    // Release of reset mid cycle, then checks from the next clock on
    task automatic release_reset(int clocks_after);
        @(posedge clk);
        #12 rst_n = 1'b1;
        checking = 1;
        clocks(clocks_after);
    endtask

    initial begin
        rst_n = 1'bx;
        en1 = 1'bx;
        en2 = 1'bz;
        target1 = 3'bxxx;
        target2 = 3'bzzz;

        // power-up: clock unknown, then running, reset while the inputs are still unknown
        begin_scenario("power_up");
        #40 clock_running = 1;
        clocks(2);
        #7 rst_n = 1'b0;
        clocks(3);
        #9;
        en1 = 1'b0;
        en2 = 1'b0;
        target1 = 3'd0;
        target2 = 3'd0;
        release_reset(20);
        #5;
        en1 = 1'b1;
        en2 = 1'b1;
        target1 = 3'd4;
        target2 = 3'd2;
        clocks(30);
        end_scenario();

        // unknown state, reset with both enables high and the targets set
        begin_scenario("unknown_state_enables_high");
        #3 scramble();
        #5 rst_n = 1'b0;
        clocks(2);
        release_reset(35);
        end_scenario();

        // unknown state and unknown inputs during reset, legal before release
        begin_scenario("unknown_inputs_during_reset");
        #3 rst_n = 1'b0;
        en1 = 1'bx;
        en2 = 1'bz;
        target1 = 3'bx0z;
        target2 = 3'bz1x;
        scramble();
        clocks(3);
        #5;
        en1 = 1'b1;
        en2 = 1'b0;
        target1 = 3'd3;
        target2 = 3'd0;
        release_reset(35);
        end_scenario();

        // reset in the middle of the walk, enables kept high
        begin_scenario("reset_during_walk");
        en2 = 1'b1;
        target1 = 3'd4;
        target2 = 3'd4;
        rst_n = 1'b0;
        clocks(2);
        #10 rst_n = 1'b1;
        for (int count = 0; count < 30 && pd1 !== 1'b0; count++)
            @(posedge clk);
        clocks(13);
        #18 rst_n = 1'b0;
        clocks(2);
        release_reset(35);
        end_scenario();

        // reset while the internal clock is stopped
        begin_scenario("reset_with_clock_gated");
        #4;
        en1 = 1'b0;
        en2 = 1'b0;
        clocks(20);
        #8 rst_n = 1'b0;
        clocks(2);
        release_reset(15);
        #3 en1 = 1'b1;
        clocks(25);
        end_scenario();

        $display("summary reset scenarios %0d unknown_outputs %0d", scenario_count, total_unknown);
        $finish;
    end

endmodule
