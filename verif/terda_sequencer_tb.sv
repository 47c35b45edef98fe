`timescale 1ns / 1ps

// Self-checking testbench of terda_sequencer against its reference model
module terda_sequencer_tb;

    parameter int WAKE_CYCLES = 12;
    parameter int REST_CYCLES = 8;
    parameter int RANDOM_CYCLES = 20000;
    parameter int SEED = 7411;

    localparam real PERIOD = 50.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en1, en2;
    logic [2:0] target1, target2;

    logic       pd1, pd2, ready;
    logic [3:0] g1, g2;
    logic       model_pd1, model_pd2, model_ready, model_idle;
    logic [3:0] model_g1, model_g2;

    terda_sequencer #(.WAKE_CYCLES(WAKE_CYCLES), .REST_CYCLES(REST_CYCLES)) dut (
        .clk, .rst_n, .en1, .en2, .target1, .target2, .pd1, .g1, .pd2, .g2, .ready
    );

    terda_sequencer_model #(.WAKE_CYCLES(WAKE_CYCLES), .REST_CYCLES(REST_CYCLES)) model (
        .clk, .rst_n, .en1, .en2, .target1, .target2,
        .pd1(model_pd1), .g1(model_g1), .pd2(model_pd2), .g2(model_g2), .ready(model_ready),
        .idle(model_idle)
    );

    always #(PERIOD / 2) clk = ~clk;

    // A run that stops here prints no summary, which the bench reads as a failed run
    initial begin
        #(PERIOD * (RANDOM_CYCLES + 40 * (WAKE_CYCLES + REST_CYCLES + 20) ** 2 + 20000));
        $display("watchdog: the cases did not finish");
        $finish;
    end

    // Comparison after each edge, mid cycle, and just after any input moves

    string case_name = "";
    int    case_failures;
    int    total_failures;
    int    case_count;
    bit    checking;

    task automatic fail(string what);
        case_failures++;
        if (case_failures <= 4)
            $display("  miss in %s at %0.3f ns: %s", case_name, $realtime, what);
    endtask

    task automatic compare(string where);
        if (!checking)
            return;
        if ({pd1, g1, pd2, g2, ready} !== {model_pd1, model_g1, model_pd2, model_g2, model_ready})
            fail($sformatf("%s: pd1 %b g1 %b pd2 %b g2 %b ready %b, expected %b %b %b %b %b",
                           where, pd1, g1, pd2, g2, ready,
                           model_pd1, model_g1, model_pd2, model_g2, model_ready));
    endtask

    always @(posedge clk) #1 compare("after the edge");
    always @(negedge clk) compare("mid cycle");
    always @(rst_n or en1 or en2 or target1 or target2) #0.5 compare("after an input change");

    // Clock gate: the internal clock must tick exactly when something can still change
    int gated_edges;
    bit gate_expected;
    bit gate_inputs_moved;

    always @(posedge dut.gated_clk) gated_edges++;

    always @(negedge clk) begin
        gate_expected     = !rst_n || en1 || en2 || !model_idle;
        gate_inputs_moved = 0;
    end

    always @(rst_n or en1 or en2) gate_inputs_moved = 1;

    always @(posedge clk) begin
        int edges_before;
        edges_before = gated_edges;
        #1;
        if (checking && !gate_inputs_moved && (gated_edges != edges_before) != gate_expected)
            fail($sformatf("internal clock %s, expected %s", gated_edges != edges_before ? "ticked" : "stopped",
                           gate_expected ? "a tick" : "no tick"));
    end

    // Activity, to show what the random case reached
    int wakes, steps, ready_rises;

    always @(negedge model_pd1 or negedge model_pd2) wakes++;
    always @(model_g1 or model_g2) steps++;
    always @(posedge model_ready) ready_rises++;

    // Case bookkeeping

    task automatic begin_case(string name);
        case_name = name;
        case_failures = 0;
    endtask

    task automatic end_case();
        $display("case %s failures %0d", case_name, case_failures);
        total_failures += case_failures;
        case_count++;
    endtask

    // Stimulus helpers. Inputs move at an offset after a rising edge and never on an edge.

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_offset(real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic set_en(int path, logic value);
        if (path == 1) en1 = value;
        else en2 = value;
    endtask

    task automatic set_target(int path, logic [2:0] value);
        if (path == 1) target1 = value;
        else target2 = value;
    endtask

    function automatic logic model_pd(int path);
        return path == 1 ? model_pd1 : model_pd2;
    endfunction

    task automatic reset_all();
        at_offset(10);
        rst_n = 1'b0;
        en1 = 1'b0;
        en2 = 1'b0;
        target1 = 3'd0;
        target2 = 3'd0;
        clocks(2);
        #13 rst_n = 1'b1;
        clocks(REST_CYCLES + 4);
    endtask

    // Waits until the model releases pd, or fails after a bound
    task automatic wait_awake(int path);
        int count;
        count = 0;
        while (model_pd(path) && count < REST_CYCLES + 10) begin
            @(posedge clk);
            #1;
            count++;
        end
        if (model_pd(path))
            fail($sformatf("path %0d never woke in the model", path));
    endtask

    // Waits for ready in the model, or fails after a bound
    task automatic wait_ready();
        int count;
        count = 0;
        while (!model_ready && count < REST_CYCLES + WAKE_CYCLES + 20) begin
            @(posedge clk);
            #1;
            count++;
        end
        if (!model_ready)
            fail("the model never became ready");
    endtask

    task automatic enable_to(int path, logic [2:0] value);
        at_offset(7);
        set_target(path, value);
        set_en(path, 1'b1);
        wait_ready();
    endtask

    // Directed cases

    task automatic case_reset_in_each_state();
        string states[6] = '{"power_down", "rest_hold", "synchronizer", "wait", "walk", "at_target"};
        foreach (states[index]) begin
            begin_case($sformatf("reset_in_%s", states[index]));
            reset_all();
            at_offset(9);
            target1 = 3'd4;
            target2 = 3'd3;
            case (index)
                0: clocks(3);
                1: begin
                    en1 = 1'b1;
                    en2 = 1'b1;
                    wait_awake(1);
                    clocks(WAKE_CYCLES + 6);
                    at_offset(11);
                    en1 = 1'b0;
                    en2 = 1'b0;
                    clocks(2);
                end
                2: begin
                    en1 = 1'b1;
                    en2 = 1'b1;
                    clocks(1);
                end
                3: begin
                    en1 = 1'b1;
                    en2 = 1'b1;
                    wait_awake(1);
                    clocks(WAKE_CYCLES / 2);
                end
                4: begin
                    en1 = 1'b1;
                    en2 = 1'b1;
                    wait_awake(1);
                    clocks(WAKE_CYCLES + 1);
                end
                default: begin
                    en1 = 1'b1;
                    en2 = 1'b1;
                    wait_ready();
                    clocks(3);
                end
            endcase
            #17 rst_n = 1'b0;
            clocks(3);
            #21 rst_n = 1'b1;
            at_offset(4);
            en1 = 1'b1;
            en2 = 1'b1;
            wait_ready();
            clocks(4);
            en1 = 1'b0;
            en2 = 1'b0;
            clocks(REST_CYCLES + 4);
            end_case();
        end
    endtask

    // Disable after each clock of the wait and of the walk, low for a clock, for a few clocks
    // and past the power-down hold
    task automatic case_enable_disable_phases();
        int low_clocks[4] = '{0, 1, 3, REST_CYCLES + 2};
        real offsets[3] = '{3.0, 24.0, 47.0};
        for (int phase = 0; phase <= WAKE_CYCLES + 6; phase++) begin
            begin_case($sformatf("disable_at_clock_%0d_after_wake", phase));
            foreach (low_clocks[low]) begin
                foreach (offsets[position]) begin
                    reset_all();
                    at_offset(5);
                    target1 = 3'd4;
                    en1 = 1'b1;
                    wait_awake(1);
                    clocks(phase);
                    #(offsets[position]) en1 = 1'b0;
                    clocks(low_clocks[low]);
                    #19 en1 = 1'b1;
                    wait_ready();
                    clocks(2);
                end
            end
            end_case();
        end
    endtask

    // Enable at each clock of the power-down hold
    task automatic case_enable_during_rest();
        begin_case("enable_during_power_down_hold");
        for (int phase = 0; phase <= REST_CYCLES + 2; phase++) begin
            reset_all();
            enable_to(1, 3'd2);
            at_offset(31);
            en1 = 1'b0;
            clocks(phase);
            #8 en1 = 1'b1;
            wait_ready();
            clocks(2);
        end
        end_case();
    endtask

    task automatic case_target_changes_during_walk();
        begin_case("target_changes_during_walk");
        for (int first = 0; first <= 4; first++) begin
            for (int second = 0; second <= 4; second++) begin
                for (int delay = 0; delay <= 4; delay++) begin
                    reset_all();
                    enable_to(1, 3'(first));
                    at_offset(14);
                    target1 = 3'd4 - 3'(first);
                    wait_awake(1);
                    clocks(delay);
                    #21 target1 = 3'(second);
                    clocks(1);
                    #4 target1 = 3'(4 - second);
                    wait_ready();
                    clocks(2);
                end
            end
        end
        end_case();
    endtask

    // Every pair of codes, each bit moving at its own time around an edge
    task automatic case_skewed_target_bits();
        real skews[4] = '{0.3, 1.0, 4.0, 49.0};
        begin_case("skewed_target_bits");
        reset_all();
        enable_to(1, 3'd0);
        enable_to(2, 3'd0);
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                foreach (skews[index]) begin
                    target1 = 3'(from);
                    target2 = 3'(to);
                    clocks(5);
                    wait_ready();
                    at_offset(PERIOD - skews[index]);
                    target1[0] = 1'(to);
                    target2[2] = 1'(from >> 2);
                    @(posedge clk);
                    #(skews[index] / 2);
                    target1[1] = 1'(to >> 1);
                    target2[1] = 1'(from >> 1);
                    #(skews[index] / 2);
                    target1[2] = 1'(to >> 2);
                    target2[0] = 1'(from);
                    clocks(WAKE_CYCLES);
                    wait_ready();
                end
            end
        end
        end_case();
    endtask

    task automatic case_short_enable_pulses();
        real widths[6] = '{0.5, 3.0, 20.0, 49.0, 75.0, 160.0};
        real starts[3] = '{2.0, 30.0, 48.0};
        string where[3] = '{"wait", "walk", "target"};
        foreach (where[state]) begin
            begin_case($sformatf("short_low_pulses_in_%s", where[state]));
            foreach (widths[width]) begin
                foreach (starts[start]) begin
                    reset_all();
                    at_offset(6);
                    target1 = 3'd4;
                    target2 = 3'd4;
                    en1 = 1'b1;
                    en2 = 1'b1;
                    wait_awake(1);
                    case (state)
                        0: clocks(WAKE_CYCLES / 2);
                        1: clocks(WAKE_CYCLES + 1);
                        default: wait_ready();
                    endcase
                    #(starts[start]) en1 = 1'b0;
                    #(widths[width]) en1 = 1'b1;
                    wait_ready();
                    clocks(2);
                end
            end
            end_case();
        end
    endtask

    task automatic case_codes_above_four();
        begin_case("codes_5_to_7");
        reset_all();
        for (int code = 5; code < 8; code++) begin
            enable_to(1, 3'(code));
            clocks(3);
            for (int next = 0; next < 8; next++) begin
                at_offset(17);
                target1 = 3'(next);
                wait_ready();
                clocks(2);
                at_offset(17);
                target1 = 3'(code);
                wait_ready();
            end
            at_offset(12);
            en1 = 1'b0;
            clocks(REST_CYCLES + 3);
        end
        end_case();
    endtask

    // Path 1 walks while path 2 enables, disables and changes target
    task automatic case_independent_paths();
        begin_case("independent_paths");
        for (int phase = 0; phase < 8; phase++) begin
            for (int action = 0; action < 3; action++) begin
                reset_all();
                at_offset(8);
                target1 = 3'd4;
                en1 = 1'b1;
                if (action != 0) begin
                    target2 = 3'd2;
                    en2 = 1'b1;
                end
                wait_awake(1);
                clocks(WAKE_CYCLES - 2 + phase);
                #27;
                case (action)
                    0: begin
                        target2 = 3'd3;
                        en2 = 1'b1;
                    end
                    1: en2 = 1'b0;
                    default: target2 = phase[0] ? 3'd0 : 3'd4;
                endcase
                clocks(2);
                #5 target1 = 3'd1;
                wait_ready();
                clocks(3);
                at_offset(22);
                en1 = 1'b0;
                clocks(4);
                en2 = 1'b1;
                wait_ready();
                clocks(3);
            end
        end
        end_case();
    endtask

    // Both paths idle for a while, then each restarts the clock
    task automatic case_clock_gate();
        int edges_before;
        begin_case("clock_gate_stop_and_restart");
        reset_all();
        for (int path = 1; path <= 2; path++) begin
            enable_to(path, 3'd3);
            at_offset(16);
            set_en(path, 1'b0);
            clocks(REST_CYCLES + 3);
            edges_before = gated_edges;
            target1 = 3'd2;
            target2 = 3'd4;
            clocks(40);
            if (gated_edges != edges_before)
                fail($sformatf("%0d internal clock edges while both paths were idle", gated_edges - edges_before));
            #33 set_en(path, 1'b1);
            wait_ready();
            clocks(3);
            at_offset(40);
            set_en(path, 1'b0);
            clocks(REST_CYCLES + 3);
        end
        end_case();
    endtask

    task automatic case_ready();
        begin_case("ready");
        reset_all();
        enable_to(1, 3'd2);
        at_offset(12);
        en2 = 1'b1;
        target2 = 3'd1;
        clocks(2);
        #3 target1 = 3'd3;
        wait_ready();
        at_offset(44);
        en1 = 1'b0;
        clocks(3);
        #10 en2 = 1'b0;
        clocks(REST_CYCLES + 2);
        end_case();
    endtask

    // Seeded random sequence: enables, targets with skewed bits, short pulses, rare resets
    task automatic case_random();
        int seed;
        int draw;
        realtime started;
        logic [2:0] value;
        begin_case("random");
        started = $realtime;
        seed = SEED;
        reset_all();
        wakes = 0;
        steps = 0;
        ready_rises = 0;
        gated_edges = 0;
        repeat (RANDOM_CYCLES) begin
            @(posedge clk);
            #($unsigned($random(seed)) % 23 + 1);
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 40)
                en1 = ~en1;
            else if (draw < 80)
                en2 = ~en2;
            else if (draw < 150)
                target1 = 3'($random(seed));
            else if (draw < 220)
                target2 = 3'($random(seed));
            else if (draw < 250) begin
                en1 = 1'b0;
                #($unsigned($random(seed)) % 20 + 0.5) en1 = 1'b1;
            end else if (draw < 280) begin
                en2 = 1'b0;
                #($unsigned($random(seed)) % 20 + 0.5) en2 = 1'b1;
            end else if (draw < 320) begin
                // bits split over the next edge
                value = 3'($random(seed));
                #(PERIOD / 2 + 1 + $unsigned($random(seed)) % 20);
                target1[0] = value[0];
                @(posedge clk);
                #0.2 target1[1] = value[1];
                #0.7 target1[2] = value[2];
            end else if (draw < 322) begin
                rst_n = 1'b0;
                #($unsigned($random(seed)) % 20 + 60) rst_n = 1'b1;
            end
        end
        $display("  random activity: %0d wakes, %0d code changes, %0d ready rises, %0d of %0d clocks passed the gate",
                 wakes, steps, ready_rises, gated_edges, $rtoi(($realtime - started) / PERIOD));
        end_case();
    endtask

    initial begin
        rst_n = 1'b0;
        en1 = 1'b0;
        en2 = 1'b0;
        target1 = 3'd0;
        target2 = 3'd0;
        $display("parameters WAKE_CYCLES %0d REST_CYCLES %0d random cycles %0d seed %0d",
                 WAKE_CYCLES, REST_CYCLES, RANDOM_CYCLES, SEED);
        clocks(3);
        checking = 1;

        case_reset_in_each_state();
        case_enable_disable_phases();
        case_enable_during_rest();
        case_target_changes_during_walk();
        case_skewed_target_bits();
        case_short_enable_pulses();
        case_codes_above_four();
        case_independent_paths();
        case_clock_gate();
        case_ready();
        case_random();

        $display("summary cases %0d failures %0d", case_count, total_failures);
        $finish;
    end

endmodule
