// Self-checking testbench of the power-up sequencer around the macro model

`timescale 1ns / 1ps

// The code file comes in as a define (tools/logic_bench.py builds one image for each file),
// because Icarus cannot hand a string parameter of the top module on to the model's own.
`ifndef HUMTRIM_CODE_FILE
`define HUMTRIM_CODE_FILE ""
`endif

module humtrim_seq_tb;

    localparam string CODE_FILE = `HUMTRIM_CODE_FILE;

    localparam int  WAKE_CYCLES     = 8;
    localparam int  WORDS           = 16;
    localparam real PERIOD_NS       = 50.0;
    localparam real TOLERANCE_NS    = 0.001;
    localparam int  SEQUENCE_CYCLES = WAKE_CYCLES + WORDS;
    localparam int  TIMEOUT_CYCLES  = 3 * SEQUENCE_CYCLES;
    localparam int  WATCHDOG_CYCLES = 4000;

    // Two synchroniser stages, then the edge that acts. With wake sampled low at three rising edges
    // in a row, pd must be high after the third, and a release needs wake high at three edges.
    localparam int ABORT_EDGES = 3;

    logic         clk   = 1'b0;
    logic         rst_n;
    logic         wake  = 1'b0;
    logic [15:0]  d;
    logic         pd, mclk, done;
    logic [3:0]   addr;
    logic [255:0] shadow;

    humtrim_seq #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .wake   (wake),
        .d      (d),
        .pd     (pd),
        .mclk   (mclk),
        .addr   (addr),
        .done   (done),
        .shadow (shadow)
    );

    humtrim_model #(.CODE_FILE(`HUMTRIM_CODE_FILE), .PARAM_FILE("")) macro (
        .PD  (pd),
        .CLK (mclk),
        .A   (addr),
        .MR  (1'b0),
        .D   (d)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // check counting
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return a - b < TOLERANCE_NS && b - a < TOLERANCE_NS;
    endfunction

    // expected words
    logic [15:0] code [WORDS];

    task automatic read_code();
        int fd;
        fd = (CODE_FILE == "") ? 0 : $fopen(CODE_FILE, "r");
        check(fd != 0, $sformatf("code file '%s' opens", CODE_FILE));
        if (fd != 0) $fclose(fd);
        foreach (code[w]) code[w] = 'x;
        if (fd != 0) $readmemh(CODE_FILE, code);
        foreach (code[w]) check(!$isunknown(code[w]), $sformatf("code word %0d is in the file", w));
    endtask

    function automatic logic [15:0] shadow_word(input int w);
        return shadow[16*w +: 16];
    endfunction

    // Sequence bookkeeping, kept by the monitors below. A sequence runs from a fall of pd to its
    // next rise.
    realtime    release_time     = -1.0e9;
    realtime    last_read_time   = -1.0e9;
    int         reads            = 0;
    int         releases         = 0;
    int         completed        = 0;
    int         aborted          = 0;
    int         wake_low_edges   = 0;
    logic [2:0] wake_history     = '0;
    logic       done_before_edge = 1'b0;
    bit         rose_since_idle  = 1'b0;
    int         reset_stops      = 0;

    always @(posedge wake) rose_since_idle = 1'b1;

    always @(negedge rst_n) if (pd === 1'b0) reset_stops++;

    // Sampled with blocking assignments, so these hold the values from just before each edge
    // when the flops' updates trigger the monitors.
    always @(posedge clk) begin
        wake_history     = {wake_history[1:0], wake};
        wake_low_edges   = wake ? 0 : wake_low_edges + 1;
        done_before_edge = done;

        #(TOLERANCE_NS);
        if (rst_n !== 1'b1) begin
            check(pd === 1'b1, "pd high in reset");
            check(done === 1'b0, "done low in reset");
            check(shadow === '0, "shadow clear in reset");
        end else begin
            if (wake_low_edges >= ABORT_EDGES) check(pd === 1'b1, "pd high once wake has been low");
            if (pd === 1'b0)
                check($realtime - release_time < SEQUENCE_CYCLES * PERIOD_NS + TOLERANCE_NS,
                      "pd low no longer than one sequence");
            else
                check(pd === 1'b1, "pd known");
        end
    end

    // release
    always @(negedge pd)
        if (rst_n === 1'b1) begin
            check(wake_history === 3'b111, "pd released only after wake was high at three edges");
            check(done_before_edge === 1'b0 || rose_since_idle,
                  "after done, pd released only by a new rising edge of wake");
            check(clk === 1'b1, "pd released on a rising clock edge");
            release_time = $realtime;
            reads = 0;
            releases++;
        end

    // reads
    always @(posedge mclk) begin : read_monitor
        realtime now;
        now = $realtime;
        check(rst_n === 1'b1, "mclk rises only out of reset");
        check(pd === 1'b0, "mclk rises only while pd is low");
        check(now - release_time > WAKE_CYCLES * PERIOD_NS - TOLERANCE_NS,
              $sformatf("mclk rises %0d cycles or more after the release", WAKE_CYCLES));
        check(addr === 4'(reads), $sformatf("read %0d is of word %0d, address %h", reads, reads, addr));
        check(reads < WORDS, "no more than 16 reads a sequence");
        if (reads > 0) check(near(now - last_read_time, PERIOD_NS), "one read a cycle");
        last_read_time = now;
        reads++;

        #(TOLERANCE_NS);
        check(pd === 1'b0, "pd stays low at a read");
    end

    // power-down
    always @(posedge pd)
        if (rst_n === 1'b1) begin : power_down_monitor
            int read_count;
            read_count = reads;
            check(clk === 1'b1, "pd set on a rising clock edge");
            rose_since_idle = 1'b0;

            #(TOLERANCE_NS);
            if (read_count == WORDS) begin
                completed++;
                check(done === 1'b1, "done raised with the last word");
                check(near($realtime - last_read_time, PERIOD_NS + TOLERANCE_NS), "pd set at the last capture edge");
            end else begin
                aborted++;
                check(done === done_before_edge, "done unchanged when a sequence stops early");
                if (read_count > 0)
                    check(near($realtime - last_read_time, PERIOD_NS + TOLERANCE_NS),
                          "pd set at the capture edge of the last read");
            end
        end

    // done rises with the last word and is sticky
    always @(posedge done)
        if (rst_n === 1'b1) begin
            #(TOLERANCE_NS);
            check(pd === 1'b1 && reads == WORDS, "done rises only with the last word");
        end

    always @(negedge done)
        if (rst_n === 1'b1) check(1'b0, "done fell outside reset");

    // The address may move only while clk is low, so it is settled well before mclk rises.
    always @(addr)
        if (rst_n === 1'b1) check(clk === 1'b0 && mclk === 1'b0, "address changes only while clk is low");

    // stimulus helpers
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_wake(input logic level, input realtime phase_ns);
        @(posedge clk);
        #(phase_ns) wake = level;
    endtask

    task automatic reset_pulse(input int cycles, input realtime phase_ns);
        @(posedge clk);
        #(phase_ns) rst_n = 1'b0;
        wait_edges(cycles);
        #(phase_ns) rst_n = 1'b1;
    endtask

    task automatic check_shadow(input string label);
        for (int w = 0; w < WORDS; w++)
            check(!$isunknown(code[w]) && shadow_word(w) === code[w],
                  $sformatf("%s: shadow word %0d reads %h, code %h", label, w, shadow_word(w), code[w]));
    endtask

    // Words read before a stop must be right; the rest still hold their reset value.
    task automatic check_partial_shadow(input string label, input int read_count);
        for (int w = 0; w < WORDS; w++)
            check(shadow_word(w) === (w < read_count ? code[w] : 16'h0000),
                  $sformatf("%s: shadow word %0d reads %h after %0d reads", label, w, shadow_word(w), read_count));
    endtask

    task automatic expect_load(input string label, input int completed_before);
        int edges;
        edges = 0;
        while (completed == completed_before && edges < TIMEOUT_CYCLES) begin
            @(posedge clk);
            edges++;
        end
        #1;
        check(completed == completed_before + 1, $sformatf("%s: one sequence completes", label));
        check(done === 1'b1, $sformatf("%s: done high", label));
        check(pd === 1'b1, $sformatf("%s: pd high", label));
        check_shadow(label);
    endtask

    // Hold wake where it is and check that no sequence starts.
    task automatic expect_quiet(input string label, input int cycles);
        int releases_before;
        releases_before = releases;
        wait_edges(cycles);
        check(releases == releases_before, $sformatf("%s: no sequence starts", label));
        check(pd === 1'b1, $sformatf("%s: pd high", label));
    endtask

    // Raise wake and return 1 ns after the edge of the count-th read of the sequence that it
    // starts (count 0: just after the release), once the monitors have seen that edge.
    task automatic wake_and_wait_reads(input int count, input realtime phase_ns);
        int releases_before, edges;
        releases_before = releases;
        set_wake(1'b1, phase_ns);
        edges = 0;
        while ((releases == releases_before || reads < count) && edges < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1 edges++;
        end
        check(releases > releases_before && reads >= count,
              $sformatf("a sequence starts and makes %0d reads", count));
    endtask

    // Drop wake partway through a first sequence after reset, then start over. stop_after is the
    // number of reads seen before wake falls, or -1 to drop it in the wake-up wait.
    task automatic stop_and_restart(input int stop_after, input realtime phase_ns);
        string label;
        int    completed_before, aborted_before, read_count, edges;

        if (stop_after < 0) label = "wake falling in the wait";
        else label = $sformatf("wake falling after %0d reads", stop_after);
        set_wake(1'b0, 9);
        reset_pulse(2, 17);
        check(done === 1'b0, $sformatf("%s: done low after reset", label));

        completed_before = completed;
        aborted_before = aborted;
        if (stop_after < 0) begin
            wake_and_wait_reads(0, phase_ns);
            wait_edges(3);
        end else begin
            wake_and_wait_reads(stop_after, phase_ns);
        end
        #(phase_ns) wake = 1'b0;

        edges = 0;
        while (pd !== 1'b1 && edges < ABORT_EDGES) begin
            @(posedge clk);
            edges++;
        end
        #1;
        read_count = reads;
        check(pd === 1'b1, $sformatf("%s: pd set within %0d edges", label, ABORT_EDGES));
        check(aborted == aborted_before + 1, $sformatf("%s: the sequence stops", label));
        check(completed == completed_before, $sformatf("%s: no sequence completes", label));

        expect_quiet(label, 2 * SEQUENCE_CYCLES);
        check(done === 1'b0, $sformatf("%s: done stays low", label));
        check_partial_shadow(label, read_count);

        set_wake(1'b1, phase_ns);
        expect_load($sformatf("%s, then rising again", label), completed_before);
    endtask

    // watchdog
    initial begin
        #(WATCHDOG_CYCLES * PERIOD_NS);
        $fatal(1, "humtrim_seq_tb: still running after %0d cycles", WATCHDOG_CYCLES);
    end

    initial begin : sequences
        int completed_before;

        read_code();

        // power-on reset, wake low
        #1 rst_n = 1'b0;
        reset_pulse(4, 11);
        expect_quiet("after power-on reset", 6);
        check(done === 1'b0 && mclk === 1'b0, "idle after power-on reset");
        check(shadow === '0, "shadow clear after power-on reset");

        // first load
        completed_before = completed;
        set_wake(1'b1, 13);
        expect_load("first wake", completed_before);

        // wake held high after done
        expect_quiet("wake held high after done", 2 * SEQUENCE_CYCLES);

        // a new rising edge reloads, with done held high throughout
        set_wake(1'b0, 31);
        expect_quiet("wake low after done", 5);
        check(done === 1'b1, "done held with wake low");
        completed_before = completed;
        set_wake(1'b1, 7);
        expect_load("second rising edge", completed_before);

        // wake falling in a later sequence leaves done high
        set_wake(1'b0, 22);
        expect_quiet("wake low again", 4);
        wake_and_wait_reads(5, 41);
        #3 wake = 1'b0;
        expect_quiet("wake falling in a later sequence", SEQUENCE_CYCLES);
        check(done === 1'b1, "done still high after a later sequence stops");
        check_shadow("wake falling in a later sequence");
        completed_before = completed;
        set_wake(1'b1, 36);
        expect_load("rising after a later sequence stopped", completed_before);

        // reset with wake held high through it
        check(wake === 1'b1, "wake high before the reset");
        completed_before = completed;
        reset_pulse(3, 19);
        expect_load("reset with wake held high", completed_before);

        // wake rising during reset, high at its release
        set_wake(1'b0, 8);
        expect_quiet("wake low before reset", 4);
        @(posedge clk);
        #12 rst_n = 1'b0;
        wait_edges(2);
        #38 wake = 1'b1;
        wait_edges(2);
        #5 rst_n = 1'b1;
        completed_before = completed;
        expect_load("wake high at reset release", completed_before);

        // reset in the middle of a sequence, wake still high
        set_wake(1'b0, 26);
        reset_pulse(2, 14);
        wake_and_wait_reads(6, 44);
        #3 rst_n = 1'b0;
        #(TOLERANCE_NS);
        check(pd === 1'b1 && mclk === 1'b0 && done === 1'b0, "reset stops a sequence at once");
        wait_edges(3);
        #21 rst_n = 1'b1;
        completed_before = completed;
        expect_load("reset during a sequence", completed_before);

        // wake falling in the first sequence after reset, at several points
        stop_and_restart(-1, 16);
        stop_and_restart(1, 4);
        stop_and_restart(8, 29);
        stop_and_restart(13, 47);

        wait_edges(4);
        check(releases == completed + aborted + reset_stops, "every sequence ends in done, a stop or a reset");
        $display("humtrim_seq_tb: %s, %0d sequences completed, %0d stopped by wake, %0d by reset",
                 CODE_FILE, completed, aborted, reset_stops);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
