// Reset test of the power-up sequencer: counts output bits that are ever unknown after reset is released.

`timescale 1ns / 1ps

// The code file comes in as a define (tools/logic_bench.py builds one image for each file),
// because Icarus cannot hand a string parameter of the top module on to the model's own.
`ifndef HUMTRIM_CODE_FILE
`define HUMTRIM_CODE_FILE ""
`endif

module humtrim_seq_reset_tb #(
    parameter int WORDS = 16
);

    localparam int  ADDRESS_BITS = $clog2(WORDS);
    localparam int  WAKE_CYCLES  = 4;
    localparam real PERIOD_NS    = 50.0;
    localparam int  SHADOW_BITS  = 16 * WORDS;
    localparam int  OUTPUT_BITS  = 1 + 1 + ADDRESS_BITS + 1 + 1 + 1 + SHADOW_BITS;

    logic                    clk = 1'b0;
    logic                    rst_n;
    logic                    wake;
    logic                    margin;
    logic [15:0]             d;
    logic                    pd, mclk, mr, done, check_ok;
    logic [ADDRESS_BITS-1:0] addr;
    logic [SHADOW_BITS-1:0]  shadow;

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
        .D   (d)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // unknown outputs
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit                     released = 1'b0;
    int                     samples = 0;

    task automatic sample();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {pd, mclk, addr, mr, done, check_ok, shadow};
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    endtask

    function automatic int count_unknown();
        int n = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) n += unknown[i];
        return n;
    endfunction

    // sample just after each clock edge and at every output change
    always @(clk)
        if (released) begin
            #0.001;
            sample();
        end

    always @(pd or mclk or addr or mr or done or check_ok or shadow)
        if (released) sample();

    always @(posedge rst_n) begin
        released = 1'b1;
        sample();
    end

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // Power-on: reset is asserted before the first clock edge, with wake and margin unknown until just
        // before the release.
        wake = 1'bx;
        margin = 1'bx;
        #1 rst_n = 1'b0;
        wait_edges(4);
        #8 wake = 1'b0;
        margin = 1'b0;
        #3 rst_n = 1'b1;

        // a full sequence, then a second one from a new rising edge
        wait_edges(4);
        #13 wake = 1'b1;
        wait_edges(2 * (WAKE_CYCLES + WORDS));
        #9 wake = 1'b0;
        wait_edges(4);
        #21 wake = 1'b1;
        margin = 1'b1;
        wait_edges(2 * (WAKE_CYCLES + WORDS));
        margin = 1'b0;

        // reset during a sequence, wake held high through it
        #3 wake = 1'b0;
        wait_edges(4);
        #17 wake = 1'b1;
        wait_edges(WAKE_CYCLES + 6);
        #31 rst_n = 1'b0;
        wait_edges(2);
        #6 rst_n = 1'b1;
        wait_edges(2 * (WAKE_CYCLES + WORDS));

        // a short reset while the clock is high
        #4 rst_n = 1'b0;
        #8 rst_n = 1'b1;
        wait_edges(2 * (WAKE_CYCLES + WORDS));

        $display({"humtrim_seq_reset_tb: %s, done %b, check_ok %b, unknown at some sample: ",
                  "pd %b mclk %b addr %b mr %b done %b check_ok %b, %0d shadow bits"},
                 `HUMTRIM_CODE_FILE, done, check_ok, unknown[OUTPUT_BITS-1], unknown[OUTPUT_BITS-2],
                 unknown[SHADOW_BITS+3+:ADDRESS_BITS], unknown[SHADOW_BITS+2], unknown[SHADOW_BITS+1],
                 unknown[SHADOW_BITS], count_unknown() - $countones(unknown[OUTPUT_BITS-1:SHADOW_BITS]));
        $display("samples = %0d", samples);
        $display("x_outputs = %0d", count_unknown());
        $finish;
    end

endmodule
