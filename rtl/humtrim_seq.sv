// Power-up sequencer for the humtrim trim ROM.
//
// When wake is seen high we release pd, give the gated rail WAKE_CYCLES clock
// cycles, then read words 0 to 15 into the shadow register and set pd again with
// done raised. Each address and the mclk enable change on a falling edge, so the
// macro clock rises on the next rising edge and the word is taken a full cycle
// later. done is sticky, so a refresh needs a fresh rising edge of wake, and
// wake falling mid-sequence stops it at the next capture edge.

`timescale 1ns / 1ps

module humtrim_seq #(
    parameter int WAKE_CYCLES = 8
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         wake,
    input  logic [15:0]  d,
    output logic         pd,
    output logic         mclk,
    output logic [3:0]   addr,
    output logic         done,
    output logic [255:0] shadow
);

    // Step counts cycles from the start edge. Word w is taken at step WAKE_CYCLES + w.
    localparam int FIRST_TAKE = WAKE_CYCLES;
    localparam int LAST_TAKE  = WAKE_CYCLES + 15;
    localparam int STEP_BITS  = $clog2(LAST_TAKE + 1);

    logic                 wake_meta, wake_sync, wake_last;
    logic                 running;
    logic [STEP_BITS-1:0] step;
    logic                 issue, take, start;
    logic [3:0]           issue_word, take_word;
    logic                 enable;

    // wake synchroniser and edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
            wake_last <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
            wake_last <= wake_sync;
        end

    // Until the first sequence completes, a high level is enough, so a wake held
    // high through reset still loads the trim. After that only a new rising edge
    // starts one.
    assign start = wake_sync && (!done || !wake_last);

    // Read issue and capture windows. A read issued before wake fell is still
    // taken on the abort edge, since pd only rises on that same edge.
    assign issue      = running && wake_sync && step >= STEP_BITS'(FIRST_TAKE - 1)
                        && step <= STEP_BITS'(LAST_TAKE - 1);
    assign take       = running && step >= STEP_BITS'(FIRST_TAKE);
    assign issue_word = 4'(step - STEP_BITS'(FIRST_TAKE - 1));
    assign take_word  = 4'(step - STEP_BITS'(FIRST_TAKE));

    // sequence control
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running <= 1'b0;
            step    <= '0;
            pd      <= 1'b1;
            done    <= 1'b0;
        end else if (!running) begin
            if (start) begin
                running <= 1'b1;
                step    <= '0;
                pd      <= 1'b0;
            end
        end else if (step == STEP_BITS'(LAST_TAKE)) begin
            running <= 1'b0;
            pd      <= 1'b1;
            done    <= 1'b1;
        end else if (!wake_sync) begin
            running <= 1'b0;
            pd      <= 1'b1;
        end else begin
            step <= step + 1'b1;
        end

    // shadow register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            shadow <= '0;
        else
            for (int word = 0; word < 16; word++)
                if (take && take_word == 4'(word))
                    shadow[16*word +: 16] <= d;

    // Address and enable are retimed on the falling edge, so the enable only
    // changes while clk is low and the AND below cannot glitch.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b0;
            addr   <= 4'd0;
        end else begin
            enable <= issue;
            if (issue)
                addr <= issue_word;
        end

    assign mclk = clk & enable;

endmodule
