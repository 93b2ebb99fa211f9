// Self-checking testbench of hound_ctrl.
//
// A cycle model counts the falling clock edges since en rose and predicts run,
// release and ready at every clock edge and every change of en. Directed cases
// add power-up with en low, forced counter states, short en pulses and checks
// that nothing is clocked in power-down. The bench ends by printing
// "failures = N" and "unknown_outputs = N".

`timescale 1ns / 1ps

module hound_ctrl_tb;

    localparam int N1 = 128;
    localparam int N2 = 512;
    localparam realtime PERIOD = 5000.0;

    logic clk;
    logic en;
    logic run;
    logic release_out;
    logic ready;

    int failures = 0;
    int unknown_outputs = 0;
    int edges_since_enable = 0;
    int gated_edges_in_power_down = 0;
    bit model_on = 1'b1;
    bit watching = 1'b0;

    hound_ctrl #(.N1(N1), .N2(N2)) dut (
        .clk(clk),
        .en(en),
        .run(run),
        .\release (release_out),
        .ready(ready)
    );

    // Clock, 200 kHz from time zero
    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Reference model
    always @(negedge en) edges_since_enable = 0;

    always @(negedge clk) if (en === 1'b1) edges_since_enable++;

    function automatic bit expected_run();
        return en === 1'b1 && edges_since_enable >= 2;
    endfunction

    function automatic bit expected_release();
        return expected_run() && edges_since_enable >= 2 + N1;
    endfunction

    function automatic bit expected_ready();
        return expected_run() && edges_since_enable >= 2 + N2;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns: %s", $time, message);
    endtask

    task automatic compare(input string where);
        if (!model_on) return;
        if ({run, release_out, ready} !== {expected_run(), expected_release(), expected_ready()})
            fail($sformatf("%s: run release ready = %b %b %b, expected %b %b %b after %0d edges",
                           where, run, release_out, ready,
                           expected_run(), expected_release(), expected_ready(), edges_since_enable));
    endtask

    // Checks at every clock edge and every change of en
    always @(clk) if (watching) #1 compare("clock edge");

    always @(en) if (watching) #1 compare("en change");

    // Unknown outputs after the power-up clear
    // The reduction XOR stands in for $isunknown, which Icarus 13 reports true for any concatenation.
    always @(run, release_out, ready, clk)
        if (watching && (^{run, release_out, ready}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("UNKNOWN at %0t ns: %b %b %b", $time, run, release_out, ready);
        end

    // Nothing clocked in power-down, apart from the edge that en itself makes when it falls
    realtime last_en_fall = -1.0;

    always @(negedge en) last_en_fall = $realtime;

    always @(posedge dut.gated_clock)
        if (watching) begin
            #0;
            if (en === 1'b0 && $realtime != last_en_fall) gated_edges_in_power_down++;
        end

    // Helpers
    task automatic wait_falls(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic expect_cleared(input string where);
        if (dut.count !== '0 || dut.sync !== '0 || {run, release_out, ready} !== 3'b000)
            fail($sformatf("%s: not cleared, count %0d sync %b outputs %b%b%b",
                           where, dut.count, dut.sync, run, release_out, ready));
    endtask

    // en rises a quarter period after a falling clock edge (clock low) or a rising one (clock high)
    task automatic enable_at(input bit clock_high);
        if (clock_high) @(posedge clk);
        else @(negedge clk);
        #(PERIOD / 4) en = 1'b1;
    endtask

    task automatic power_down();
        #(PERIOD / 8) en = 1'b0;
        #1 expect_cleared("en low");
    endtask

    // Follows one sequence from the rise of en and checks the event times exactly
    task automatic check_sequence(input realtime t_en, input string name);
        realtime t_run, t_release, t_ready;
        @(posedge run) t_run = $realtime;
        @(posedge release_out) t_release = $realtime;
        @(posedge ready) t_ready = $realtime;
        if (t_run - t_en < PERIOD || t_run - t_en > 2.0 * PERIOD)
            fail($sformatf("%s: run %0.1f ns after en", name, t_run - t_en));
        if (t_release - t_run != N1 * PERIOD)
            fail($sformatf("%s: release %0.1f clocks after run", name, (t_release - t_run) / PERIOD));
        if (t_ready - t_run != N2 * PERIOD)
            fail($sformatf("%s: ready %0.1f clocks after run", name, (t_ready - t_run) / PERIOD));
        $display("%s: run %0.2f us after en, release %0.0f and ready %0.0f clocks after run",
                 name, (t_run - t_en) / 1000.0, (t_release - t_run) / PERIOD, (t_ready - t_run) / PERIOD);
    endtask

    task automatic full_sequence(input bit clock_high, input string name);
        enable_at(clock_high);
        check_sequence($realtime, name);
    endtask

    initial begin
        // Power-up with en low
        en = 1'b0;
        #1 watching = 1'b1;
        wait_falls(20);
        expect_cleared("power-up");

        // Whole sequence with en rising while the clock is high, then a hold past ready
        full_sequence(1'b1, "sequence, clock high");
        wait_falls(100);
        if (dut.count !== N2) fail($sformatf("counter did not hold at %0d: %0d", N2, dut.count));
        if (ready !== 1'b1 || release_out !== 1'b1 || run !== 1'b1) fail("outputs dropped after ready");
        power_down();
        wait_falls(10);

        // Whole sequence with en rising while the clock is low
        full_sequence(1'b0, "sequence, clock low");
        wait_falls(5);

        // One-clock en pulses after ready: low for one clock, then high for one clock
        power_down();
        #(PERIOD - 1) en = 1'b1;
        check_sequence($realtime, "restart after a one-clock low pulse");
        power_down();
        wait_falls(3);
        enable_at(1'b0);
        #PERIOD en = 1'b0;
        #1 expect_cleared("one-clock high pulse");
        wait_falls(10);
        if (run !== 1'b0) fail("run rose after a one-clock en pulse");

        // en pulses shorter than a clock phase, with the clock low and with it high
        @(negedge clk);
        #(PERIOD / 8) en = 1'b1;
        #(PERIOD / 8) en = 1'b0;
        #1 expect_cleared("short en pulse, clock low");
        @(posedge clk);
        #(PERIOD / 8) en = 1'b1;
        #(PERIOD / 8) en = 1'b0;
        #1 expect_cleared("short en pulse, clock high");
        wait_falls(2);

        // Counter forced to its terminal count before run: the AND with run keeps outputs low
        enable_at(1'b0);
        model_on = 1'b0;
        force dut.count = N2;
        #1 if ({run, release_out, ready} !== 3'b000) fail("outputs rose with the count forced before run");
        @(posedge run) #1;
        if (release_out !== 1'b1 || ready !== 1'b1) fail("release and ready did not follow the forced count");
        release dut.count;
        wait_falls(3);
        if (dut.count !== N2) fail($sformatf("terminal count not held: %0d", dut.count));
        power_down();
        model_on = 1'b1;
        wait_falls(4);
        full_sequence(1'b1, "sequence after a forced terminal count");

        // Counter forced past its terminal count while running: it holds there and en low clears it
        model_on = 1'b0;
        force dut.count = 1000;
        #1 release dut.count;
        wait_falls(5);
        if (dut.count !== 1000 || ready !== 1'b1) fail($sformatf("count past terminal moved to %0d", dut.count));
        power_down();
        model_on = 1'b1;
        wait_falls(4);
        full_sequence(1'b0, "sequence after a count past terminal");
        power_down();
        wait_falls(10);

        if (gated_edges_in_power_down != 0)
            fail($sformatf("%0d gated clock edges in power-down", gated_edges_in_power_down));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog
    initial begin
        #(PERIOD * 5000);
        fail("watchdog: the bench did not finish");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
