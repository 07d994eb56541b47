// Self-checking testbench of the power-up sequencer around the macro model

`timescale 1ns / 1ps

// The code file comes in as a define (tools/logic_bench.py builds one image for each file),
// because Icarus cannot hand a string parameter of the top module on to the model's own.
`ifndef HUMTRIM_CODE_FILE
`define HUMTRIM_CODE_FILE ""
`endif

module humtrim_seq_tb #(
    parameter int WORDS = 16
);

    localparam string CODE_FILE = `HUMTRIM_CODE_FILE;

    localparam int  ADDRESS_BITS    = $clog2(WORDS);
    localparam int  WAKE_CYCLES     = 4;
    localparam real PERIOD_NS       = 50.0;
    localparam real TOLERANCE_NS    = 0.001;
    localparam int  SEQUENCE_CYCLES = WAKE_CYCLES + WORDS;
    localparam int  TIMEOUT_CYCLES  = 3 * SEQUENCE_CYCLES;
    localparam int  WATCHDOG_CYCLES = 4000;

    // Two synchroniser stages, then the edge that acts. With wake sampled low at three rising edges
    // in a row, pd must be high after the third, and a release needs wake high at three edges.
    localparam int ABORT_EDGES = 3;

    // Faults of the macro's outputs, put between the model and the sequencer by +corrupt=NAME. Each run
    // takes one, and the product is untouched.
    localparam int          FLIP_WORD   = 9;
    localparam logic [15:0] FLIP_BIT    = 16'h0020;
    localparam logic [15:0] STUCK_BIT   = 16'h0100;

    logic                    clk    = 1'b0;
    logic                    rst_n;
    logic                    wake   = 1'b0;
    logic                    margin = 1'b0;
    logic [15:0]             macro_d, d;
    logic                    pd, mclk, mr, done, check_ok;
    logic [ADDRESS_BITS-1:0] addr;
    logic [16*WORDS-1:0]     shadow;

    humtrim_seq #(.WAKE_CYCLES(WAKE_CYCLES), .WORDS(WORDS)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .wake     (wake),
        .margin   (margin),
        .d        (d),
        .pd       (pd),
        .mclk     (mclk),
        .addr     (addr),
        .mr       (mr),
        .done     (done),
        .check_ok (check_ok),
        .shadow   (shadow)
    );

    humtrim_model #(.CODE_FILE(`HUMTRIM_CODE_FILE), .PARAM_FILE(""), .WORDS(WORDS)) macro (
        .PD  (pd),
        .CLK (mclk),
        .A   (addr),
        .MR  (mr),
        .D   (macro_d)
    );

    // output faults
    string                   corruption = "none";
    logic [ADDRESS_BITS-1:0] read_address = '0;

    always @(posedge mclk) read_address = addr;

    function automatic logic [15:0] corrupt(input logic [15:0] word, input int address);
        if (corruption == "flip") return address == FLIP_WORD ? word ^ FLIP_BIT : word;
        if (corruption == "stuck") return word | STUCK_BIT;
        if (corruption == "zeros") return 16'h0000;
        return word;
    endfunction

    assign d = corrupt(macro_d, read_address);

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

    // expected words, as the sequencer receives them, and its check
    logic [15:0] code [WORDS];
    logic [15:0] received [WORDS];
    logic        check_expected;

    function automatic logic [15:0] crc16(input logic [15:0] value, input logic [15:0] word);
        for (int i = 15; i >= 0; i--) begin
            logic feedback;
            feedback = value[15] ^ word[i];
            value = value << 1;
            if (feedback) value = value ^ 16'h1021;
        end
        return value;
    endfunction

    task automatic read_code();
        int fd;
        fd = (CODE_FILE == "") ? 0 : $fopen(CODE_FILE, "r");
        check(fd != 0, $sformatf("code file '%s' opens", CODE_FILE));
        if (fd != 0) $fclose(fd);
        foreach (code[w]) code[w] = 'x;
        if (fd != 0) $readmemh(CODE_FILE, code);
        foreach (code[w]) check(!$isunknown(code[w]), $sformatf("code word %0d is in the file", w));
        foreach (code[w]) received[w] = corrupt(code[w], w);
        begin
            logic [15:0] crc;
            crc = 16'hFFFF;
            for (int w = 0; w < WORDS - 1; w++) crc = crc16(crc, received[w]);
            check_expected = received[WORDS - 1] === crc;
        end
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
    logic [2:0] margin_history   = '0;
    logic       sequence_mr      = 1'b0;
    int         margin_reads     = 0;
    logic       done_before_edge = 1'b0;
    bit         rose_since_idle  = 1'b0;
    int         reset_stops      = 0;

    always @(posedge wake) rose_since_idle = 1'b1;

    always @(negedge rst_n) if (pd === 1'b0) reset_stops++;

    // Sampled with blocking assignments, so these hold the values from just before each edge
    // when the flops' updates trigger the monitors.
    always @(posedge clk) begin
        wake_history     = {wake_history[1:0], wake};
        margin_history   = {margin_history[1:0], margin};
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

            // margin passes the same two stages as wake, so the sequence takes margin
            // as it was at the edge that took the starting wake
            sequence_mr = margin_history[2];
            margin_reads += sequence_mr;
            check(mr === sequence_mr, $sformatf("mr %b at the release, margin was %b", mr, sequence_mr));
            #(TOLERANCE_NS);
            check(check_ok === 1'b0, "check_ok cleared at the release");
        end

    // mr is the macro's MR, which may move only while it is powered down
    always @(mr)
        if (rst_n === 1'b1) check(pd === 1'b1, "mr changes only while pd is high");

    // check_ok rises with done and falls only when a sequence starts
    always @(posedge check_ok)
        if (rst_n === 1'b1) begin
            #(TOLERANCE_NS);
            check(pd === 1'b1 && done === 1'b1 && reads == WORDS, "check_ok rises only with the last word");
        end

    always @(negedge check_ok)
        if (rst_n === 1'b1) begin
            #(TOLERANCE_NS);
            check(pd === 1'b0 && reads == 0, "check_ok falls only at a release");
        end

    // reads
    always @(posedge mclk) begin : read_monitor
        realtime now;
        now = $realtime;
        check(rst_n === 1'b1, "mclk rises only out of reset");
        check(pd === 1'b0, "mclk rises only while pd is low");
        check(now - release_time > WAKE_CYCLES * PERIOD_NS - TOLERANCE_NS,
              $sformatf("mclk rises %0d cycles or more after the release", WAKE_CYCLES));
        check(addr === ADDRESS_BITS'(reads), $sformatf("read %0d is of word %0d, address %h", reads, reads, addr));
        check(reads < WORDS, $sformatf("no more than %0d reads a sequence", WORDS));
        check(mr === sequence_mr, "mr held through the sequence");
        check(check_ok === 1'b0, "check_ok low while a sequence runs");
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
                check(check_ok === check_expected,
                      $sformatf("check_ok %b with the last word, %b expected", check_ok, check_expected));
                check(near($realtime - last_read_time, PERIOD_NS + TOLERANCE_NS), "pd set at the last capture edge");
            end else begin
                aborted++;
                check(done === done_before_edge, "done unchanged when a sequence stops early");
                check(check_ok === 1'b0, "check_ok low when a sequence stops early");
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
            check(!$isunknown(received[w]) && shadow_word(w) === received[w],
                  $sformatf("%s: shadow word %0d reads %h, expected %h", label, w, shadow_word(w), received[w]));
    endtask

    // Words read before a stop must be right; the rest still hold their reset value.
    task automatic check_partial_shadow(input string label, input int read_count);
        for (int w = 0; w < WORDS; w++)
            check(shadow_word(w) === (w < read_count ? received[w] : 16'h0000),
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
        check(check_ok === check_expected, $sformatf("%s: check_ok %b, %b expected", label, check_ok, check_expected));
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

    // Move margin at awkward moments around one sequence after done. Margin takes the level
    // set_at cycles after wake rises (before it if negative), phase_ns after a rising edge,
    // and is then toggled while the sequence runs, which must leave mr alone.
    task automatic margin_sequence(input logic level, input int set_at, input realtime phase_ns);
        string label;
        int    completed_before, lead;
        label = $sformatf("margin %b %0d cycles from wake at %0.1f ns", level, set_at, phase_ns);
        set_wake(1'b0, 12);
        margin = ~level;
        expect_quiet($sformatf("%s: wake low", label), 4);

        completed_before = completed;
        lead = set_at < 0 ? -set_at : 0;
        @(posedge clk);
        fork
            begin
                repeat (lead) @(posedge clk);
                #(phase_ns) wake = 1'b1;
            end
            begin
                repeat (lead + set_at) @(posedge clk);
                #(phase_ns) margin = level;
            end
        join

        // toggles around the edges while the sequence runs
        wait (pd === 1'b0);
        @(negedge clk);
        #0.5 margin = ~margin;
        @(posedge clk);
        #0.5 margin = ~margin;
        repeat (WAKE_CYCLES + 2) @(negedge clk);
        #24.5 margin = ~margin;
        @(negedge clk);
        margin = ~margin;
        expect_load(label, completed_before);
    endtask

    // One load with the macro's outputs faulted: the shadow holds what the sequencer received, and
    // check_ok must be low.
    task automatic corrupted_load();
        int completed_before;
        rst_n = 1'b0;
        reset_pulse(4, 11);
        completed_before = completed;
        set_wake(1'b1, 13);
        expect_load($sformatf("outputs faulted (%s)", corruption), completed_before);
        check(check_expected === 1'b0, $sformatf("the fault (%s) breaks the check word", corruption));
        check(check_ok === 1'b0, $sformatf("check_ok low with the outputs faulted (%s)", corruption));

        // an abort and a clean load after it
        set_wake(1'b0, 21);
        expect_quiet("outputs faulted, wake low", 4);
        completed_before = completed;
        set_wake(1'b1, 9);
        expect_load($sformatf("outputs faulted (%s), second load", corruption), completed_before);
    endtask

    initial begin : sequences
        int completed_before;

        void'($value$plusargs("corrupt=%s", corruption));
        check(corruption == "none" || corruption == "flip" || corruption == "stuck" || corruption == "zeros",
              $sformatf("known fault '%s'", corruption));
        read_code();

        if (corruption != "none") begin
            corrupted_load();
            wait_edges(4);
            $display("humtrim_seq_tb: %s, outputs faulted (%s), check word broken %b, %0d sequences completed",
                     CODE_FILE, corruption, !check_expected, completed);
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
            $finish;
        end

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
        check(pd === 1'b1 && done === 1'b0, "reset stops a sequence at once");
        // The clock gate's latch holds its enable while clk is high, so mclk ends with the clock's high phase.
        @(negedge clk);
        #(TOLERANCE_NS);
        check(mclk === 1'b0, "mclk low from the falling edge after reset");
        wait_edges(3);
        #21 rst_n = 1'b1;
        completed_before = completed;
        expect_load("reset during a sequence", completed_before);

        // wake falling in the first sequence after reset, at several points
        stop_and_restart(-1, 16);
        stop_and_restart(1, 4);
        stop_and_restart(8, 29);
        stop_and_restart(13, 47);
        if (WORDS > 16) stop_and_restart(WORDS - 3, 38);

        // margin read, with margin moved at awkward moments
        margin_sequence(1'b1, 0, 13);
        margin_sequence(1'b0, 0, 49.5);
        margin_sequence(1'b1, 1, 0.5);
        margin_sequence(1'b0, 2, 49.5);
        margin_sequence(1'b1, 3, 24.5);
        margin_sequence(1'b0, -1, 49.5);
        margin_sequence(1'b1, -2, 0.5);
        margin_sequence(1'b1, 2, 25.5);
        margin = 1'b0;

        // a margin sequence stopped by wake, then a normal one: no CRC left over
        set_wake(1'b0, 17);
        expect_quiet("before a stopped margin read", 4);
        margin = 1'b1;
        wake_and_wait_reads(9, 33);
        #2 wake = 1'b0;
        margin = 1'b0;
        expect_quiet("margin read stopped", SEQUENCE_CYCLES);
        check(check_ok === 1'b0, "check_ok low after a stopped sequence");
        completed_before = completed;
        set_wake(1'b1, 27);
        expect_load("normal read after a stopped margin read", completed_before);
        check(mr === 1'b0, "mr low again");

        wait_edges(4);
        check(releases == completed + aborted + reset_stops, "every sequence ends in done, a stop or a reset");
        $display("humtrim_seq_tb: %s, %0d sequences completed, %0d stopped by wake, %0d by reset, %0d in margin read",
                 CODE_FILE, completed, aborted, reset_stops, margin_reads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
