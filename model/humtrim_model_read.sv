// Model side of the model bench: the transistor read's pattern, words 15, 14, 15 at 20 MHz (31, 28, 31 in the
// 32-word macro).

`timescale 1ns / 1ps

// Icarus 13 cannot pass a parameter of this module on as a string parameter, so the files come as macros.
`ifndef MODEL_CODE_FILE
`define MODEL_CODE_FILE "codes/alternating.hex"
`endif
`ifndef MODEL_PARAM_FILE
`define MODEL_PARAM_FILE ""
`endif
`ifndef MODEL_MARGIN
`define MODEL_MARGIN 1'b0
`endif
`ifndef MODEL_WORDS
`define MODEL_WORDS 16
`endif

module humtrim_model_read;

    localparam int WORDS        = `MODEL_WORDS;
    localparam int ADDRESS_BITS = $clog2(WORDS);
    localparam int LAST         = WORDS - 1;
    // the 32-word read also moves to the next row down
    localparam int SECOND       = WORDS == 32 ? LAST - 3 : LAST - 1;

    // CLK rises at 300, 350 and 400 ns, A changes 25 ns ahead, as in the transistor read
    localparam real FIRST_CLOCK_NS = 300.0;
    localparam real PERIOD_NS      = 50.0;

    logic                    pd = 1'b0;
    logic                    clk = 1'b0;
    logic [ADDRESS_BITS-1:0] order [3] = '{ADDRESS_BITS'(LAST), ADDRESS_BITS'(SECOND), ADDRESS_BITS'(LAST)};
    logic [ADDRESS_BITS-1:0] a = ADDRESS_BITS'(LAST);
    logic [15:0]             d;
    logic [15:0]             words [0:WORDS-1];
    int                      failures = 0;
    real                     clock_time = 0.0;
    real                     last_change = 0.0;
    real                     access_worst = 0.0;
    real                     charge [3];

    humtrim_model #(.CODE_FILE(`MODEL_CODE_FILE), .PARAM_FILE(`MODEL_PARAM_FILE), .WORDS(WORDS)) dut (
        .PD(pd), .CLK(clk), .A(a), .MR(`MODEL_MARGIN), .D(d)
    );

    always @(d) last_change = $realtime;

    // stimulus
    initial begin
        for (int read = 0; read < 3; read++) begin
            #(FIRST_CLOCK_NS + read * PERIOD_NS - PERIOD_NS / 2 - $realtime) a = order[read];
            #(PERIOD_NS / 2) clk = 1'b1;
            clock_time = $realtime;
            #(PERIOD_NS / 2) clk = 1'b0;
        end
    end

    // words and access of reads 2 and 3, taken 1 ns before the next rise
    initial begin
        $readmemh(`MODEL_CODE_FILE, words);
        for (int read = 0; read < 3; read++) begin
            #(FIRST_CLOCK_NS + (read + 1) * PERIOD_NS - 1.0 - $realtime);
            if (d !== words[order[read]]) begin
                $display("model_read: read %0d gave %h, expected %h", read + 1, d, words[order[read]]);
                failures++;
            end else if (read > 0) begin
                if (last_change <= clock_time) begin
                    $display("model_read: D did not change in read %0d", read + 1);
                    failures++;
                end else if (last_change - clock_time > access_worst) begin
                    access_worst = last_change - clock_time;
                end
            end
        end
    end

    // supply charge over the two timed reads with 100 ns after them, and as long again idle
    initial begin
        for (int edge_index = 0; edge_index < 3; edge_index++) begin
            #(FIRST_CLOCK_NS + PERIOD_NS - 1.0 + edge_index * 4 * PERIOD_NS - $realtime);
            charge[edge_index] = dut.supply_charge();
        end
        $display("figures");
        $display("failures = %0d", failures);
        $display("access_ns = %.6f", access_worst);
        $display("supply_v = %.6f", dut.vdd_v);
        $display("charge_reads = %.6e", charge[1] - charge[0]);
        $display("charge_idle = %.6e", charge[2] - charge[1]);
        if (failures != 0) $fatal(1, "model_read: %0d failures", failures);
        $finish;
    end

endmodule
