// Self-checking bench of the wake logic and sequencer inside the pixel's real-number model.
`timescale 1ns/1ps

module sequencer_tb;

    localparam real CLOCK_PERIOD  = 1000.0;   // ns, 1 MHz
    localparam real SAMPLE_OFFSET = 5.0;      // ns, samples between the clock edges and model steps
    localparam real SAMPLE_STEP   = 10.0;     // ns
    localparam real FINAL_AFTER   = 40000.5;  // ns after release, off the model's 50 ns grid
    localparam real POWER_DOWN    = 5000.0;   // ns
    localparam real GLITCH        = 200.0;    // ns
    localparam real WAIT_LIMIT    = 30000.0;  // ns, for a state that never comes
    localparam real DIFF_BAND     = 1.0e-3;   // V
    localparam real CM_BAND       = 20.0e-3;  // V
    localparam int  SYNC_EDGES    = 3;        // two synchroniser flops, then the counter's first edge
    localparam int  SAMPLES       = 4001;     // in one release's window

    // STATE CODES (en, rst, ready)
    localparam logic [2:0] ISOLATED = 3'b000;
    localparam logic [2:0] OFF      = 3'b010;
    localparam logic [2:0] BIAS     = 3'b110;
    localparam logic [2:0] SETTLE   = 3'b100;
    localparam logic [2:0] READY    = 3'b101;

    real  rf_power_w = 0.4e-6;               // W, the 606 GHz responsivity row's power
    logic pd  = 1'bx;
    logic clk = 1'b0;
    logic ready;
    real  outp, outn, vgb, supply_current_a;

    // The bands judge the settling, which the output's own noise (near 1 mV
    // rms) would hide, so the model runs noiseless.
    thz_pixel_model #(.NOISE_SCALE(0.0)) dut (
        .rf_power_w       (rf_power_w),
        .pd               (pd),
        .clk              (clk),
        .ready            (ready),
        .outp             (outp),
        .outn             (outn),
        .vgb              (vgb),
        .supply_current_a (supply_current_a)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    logic [2:0] state;
    assign state = {dut.en, dut.rst, ready};

    int bias_cycles;
    int settle_cycles;
    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (passed) begin
            $display("check pass %s %s", name, detail);
        end else begin
            failures++;
            $display("check FAIL %s %s", name, detail);
        end
    endtask

    // CLOCK EDGES
    int  edges = 0;
    real last_edge = 0.0;

    always @(posedge clk) begin
        edges++;
        last_edge = $realtime;
    end

    // EVENTS SINCE THE LAST RELEASE
    // Each event keeps the clock edge it came on, and whether it came exactly
    // on that edge.
    real release_time;
    int  release_edge;
    int  en_rises, en_falls, rst_falls, ready_rises, ready_falls;
    int  en_edge, rst_edge, ready_edge;
    real en_time;
    bit  off_edge;

    task automatic mark_release;
        release_time = $realtime;
        release_edge = edges;
        en_rises = 0;
        en_falls = 0;
        rst_falls = 0;
        ready_rises = 0;
        ready_falls = 0;
        en_edge = -1;
        rst_edge = -1;
        ready_edge = -1;
        off_edge = 1'b0;
    endtask

    always @(posedge dut.en) begin
        en_rises++;
        en_edge = edges;
        en_time = $realtime;
        if ($realtime != last_edge) off_edge = 1'b1;
    end

    always @(negedge dut.rst) begin
        rst_falls++;
        rst_edge = edges;
        if (!pd && $realtime != last_edge) off_edge = 1'b1;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_edge = edges;
        if ($realtime != last_edge) off_edge = 1'b1;
    end

    always @(negedge dut.en) en_falls++;
    always @(negedge ready) ready_falls++;

    // SAMPLES
    // Outputs are sampled between the clock edges and the model's steps, so
    // that the zero-delay order inside a time step never shows. States are
    // compared with !==, so that an unknown output counts as a wrong one.
    bit  recording = 1'b0;
    int  taken;
    bit  ready_at [SAMPLES];
    real diff_at  [SAMPLES];
    real cm_at    [SAMPLES];
    int  illegal;
    logic [2:0] illegal_state;
    int  awake_in_pd;
    logic [2:0] awake_state;
    bit  counter_kept;

    initial begin
        #(SAMPLE_OFFSET);
        forever begin
            if (pd) begin
                if (state !== ISOLATED) begin
                    awake_in_pd++;
                    awake_state = state;
                end
                if (dut.sequencer.count !== 0)
                    counter_kept = 1'b1;
            end else begin
                if (state !== OFF && state !== BIAS && state !== SETTLE && state !== READY) begin
                    illegal++;
                    illegal_state = state;
                end
                if (recording && taken < SAMPLES) begin
                    ready_at[taken] = ready;
                    diff_at[taken] = outp - outn;
                    cm_at[taken] = (outp + outn) / 2.0;
                    taken++;
                end
            end
            #(SAMPLE_STEP);
        end
    end

    // SCENARIO STEPS
    task automatic release_pd;
        pd = 1'b0;
        mark_release();
        illegal = 0;
        illegal_state = OFF;
        taken = 0;
        recording = 1'b1;
    endtask

    task automatic power_down(input string label, input real length);
        pd = 1'b1;
        awake_in_pd = 0;
        awake_state = ISOLATED;
        counter_kept = 1'b0;
        #(length);
        check({label, "_power_down"}, awake_in_pd == 0 && !counter_kept,
              $sformatf("%0d samples not isolated (last %b), counter left uncleared %0d", awake_in_pd, awake_state, counter_kept));
    endtask

    task automatic wait_for_state(input logic [2:0] wanted, output bit found);
        real waited = 0.0;
        found = 1'b0;
        while (waited < WAIT_LIMIT && !found) begin
            #(SAMPLE_STEP);
            waited += SAMPLE_STEP;
            found = state === wanted;
        end
    endtask

    // The whole wake-up from the last release, judged once the output has
    // had 40 us to settle.
    task automatic judge_wake(input string label);
        real final_diff, final_cm;
        int  early;
        real worst_diff, worst_cm;

        #(release_time + FINAL_AFTER - $realtime);
        final_diff = outp - outn;
        final_cm = (outp + outn) / 2.0;
        recording = 1'b0;

        check({label, "_sync"}, en_rises == 1 && en_edge - release_edge == SYNC_EDGES
                                && en_time - release_time > (SYNC_EDGES - 1) * CLOCK_PERIOD
                                && en_time - release_time < SYNC_EDGES * CLOCK_PERIOD,
              $sformatf("en rose %0d times, on edge %0d after release, %.1f ns after it",
                        en_rises, en_edge - release_edge, en_time - release_time));
        check({label, "_bias_cycles"}, rst_falls == 1 && rst_edge - en_edge == bias_cycles,
              $sformatf("rst fell %0d times, %0d cycles after en, parameter %0d", rst_falls, rst_edge - en_edge, bias_cycles));
        check({label, "_settle_cycles"}, ready_rises == 1 && ready_edge - rst_edge == settle_cycles,
              $sformatf("ready rose %0d times, %0d cycles after rst fell, parameter %0d",
                        ready_rises, ready_edge - rst_edge, settle_cycles));
        check({label, "_states"}, illegal == 0 && en_falls == 0 && ready_falls == 0 && !off_edge,
              $sformatf("%0d samples out of the table (last %b), en fell %0d and ready fell %0d times, change off a clock edge %0d",
                        illegal, illegal_state, en_falls, ready_falls, off_edge));

        early = 0;
        worst_diff = 0.0;
        worst_cm = 0.0;
        for (int index = 0; index < taken; index++) begin
            if (ready_at[index]) begin
                if ($abs(diff_at[index] - final_diff) > worst_diff) worst_diff = $abs(diff_at[index] - final_diff);
                if ($abs(cm_at[index] - final_cm) > worst_cm) worst_cm = $abs(cm_at[index] - final_cm);
                if ($abs(diff_at[index] - final_diff) > DIFF_BAND || $abs(cm_at[index] - final_cm) > CM_BAND)
                    early++;
            end
        end
        check({label, "_ready_in_band"}, ready_rises == 1 && early == 0,
              $sformatf("ready rose %0d times, %0d samples out of band, worst %.3g mV differential and %.3g mV common mode",
                        ready_rises, early, worst_diff * 1.0e3, worst_cm * 1.0e3));
    endtask

    // SCENARIOS
    real release_offsets [8] = '{1.0, 37.0, 100.0, 250.0, 499.0, 501.0, 750.0, 999.0};
    logic [2:0] glitch_states [4] = '{OFF, BIAS, SETTLE, READY};
    string      glitch_names  [4] = '{"off", "bias", "settle", "ready"};
    real        glitch_delays [4] = '{1300.0, 3300.0, 2700.0, 2300.0};

    initial begin
        bit    found;
        string label;

        bias_cycles = dut.sequencer.BIAS_CYCLES;
        settle_cycles = dut.sequencer.SETTLE_CYCLES;
        $display("sequencer BIAS_CYCLES %0d SETTLE_CYCLES %0d", bias_cycles, settle_cycles);

        // pd is unknown until the supplies are up. The RTL's asynchronous
        // clears act on an edge, so pd must rise after time zero.
        #1.0;
        power_down("start", POWER_DOWN);

        // Release of pd at several points of the clock period
        foreach (release_offsets[index]) begin
            label = $sformatf("release_%0dns", $rtoi(release_offsets[index]));
            @(posedge clk);
            #(release_offsets[index]);
            release_pd();
            judge_wake(label);
            power_down(label, POWER_DOWN);
        end

        // A 200 ns pulse of pd in each state restarts the whole sequence
        foreach (glitch_states[index]) begin
            label = {"glitch_in_", glitch_names[index]};
            @(posedge clk);
            #(137.0);
            release_pd();
            if (glitch_states[index] != OFF) begin
                wait_for_state(glitch_states[index], found);
                check({label, "_reached"}, found, found ? "state reached" : "the state never came");
            end
            #(glitch_delays[index]);
            pd = 1'b1;
            awake_in_pd = 0;
            awake_state = ISOLATED;
            #(GLITCH);
            check({label, "_isolated"}, awake_in_pd == 0, $sformatf("%0d samples not isolated (last %b)", awake_in_pd, awake_state));
            release_pd();
            judge_wake(label);
            power_down(label, POWER_DOWN);
        end

        $display("summary checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
