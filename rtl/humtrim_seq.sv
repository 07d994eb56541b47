// Power-up sequencer for the humtrim trim ROM.
//
// When wake is seen high we release pd, give the gated rail WAKE_CYCLES clock cycles, then read words 0 to
// WORDS - 1 (16 for humtrim, 32 for humtrim32) into the shadow register, one a cycle, and set pd again with done
// raised. Each address changes on a falling edge, the kit's clock gate gives the macro its CLK on the next rising
// edge, and the word is taken a full cycle later. margin is taken with wake and held on mr for the whole
// sequence, and check_ok rises with done when the last word is the CRC-16 of the words before it. done is sticky,
// so a refresh needs a fresh rising edge of wake, and wake falling mid-sequence stops it at the next capture edge.

`timescale 1ns / 1ps

module humtrim_seq #(
    parameter int WAKE_CYCLES = 4,
    parameter int WORDS       = 16,
    localparam int ADDRESS_BITS = $clog2(WORDS)
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    wake,
    input  logic                    margin,
    input  logic [15:0]             d,
    output logic                    pd,
    output logic                    mclk,
    output logic [ADDRESS_BITS-1:0] addr,
    output logic                    mr,
    output logic                    done,
    output logic                    check_ok,
    output logic [16*WORDS-1:0]     shadow
);

    // Step counts cycles from the start edge. Word w is taken at step WAKE_CYCLES + w.
    localparam int FIRST_TAKE = WAKE_CYCLES;
    localparam int LAST_TAKE  = WAKE_CYCLES + WORDS - 1;
    localparam int STEP_BITS  = $clog2(LAST_TAKE + 1);

    localparam logic [15:0] CRC_POLYNOMIAL = 16'h1021;
    localparam logic [15:0] CRC_INITIAL    = 16'hFFFF;

    if (WORDS != 16 && WORDS != 32)
        $error("humtrim_seq: WORDS must be 16 or 32");

    logic                    wake_meta, wake_sync, wake_last;
    logic                    margin_meta, margin_sync;
    logic                    running;
    logic [STEP_BITS-1:0]    step;
    logic                    issue, take, start;
    logic [ADDRESS_BITS-1:0] issue_word, take_word;
    logic                    enable;
    logic [15:0]             crc;
    logic                    gated_clock;

    // CRC-16 of one more word, MSB first
    function automatic logic [15:0] crc_next(input logic [15:0] value, input logic [15:0] word);
        logic [15:0] next;
        next = value;
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            next = {next[14:0], 1'b0} ^ ((next[15] ^ word[bit_index]) ? CRC_POLYNOMIAL : 16'h0000);
        return next;
    endfunction

    // wake and margin synchronisers, wake's edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wake_meta   <= 1'b0;
            wake_sync   <= 1'b0;
            wake_last   <= 1'b0;
            margin_meta <= 1'b0;
            margin_sync <= 1'b0;
        end else begin
            wake_meta   <= wake;
            wake_sync   <= wake_meta;
            wake_last   <= wake_sync;
            margin_meta <= margin;
            margin_sync <= margin_meta;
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
    assign issue_word = ADDRESS_BITS'(step - STEP_BITS'(FIRST_TAKE - 1));
    assign take_word  = ADDRESS_BITS'(step - STEP_BITS'(FIRST_TAKE));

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
            for (int word = 0; word < WORDS; word++)
                if (take && take_word == ADDRESS_BITS'(word))
                    shadow[16*word +: 16] <= d;

    // check word
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            crc      <= CRC_INITIAL;
            check_ok <= 1'b0;
        end else if (!running) begin
            if (start) begin
                crc      <= CRC_INITIAL;
                check_ok <= 1'b0;
            end
        end else if (take) begin
            if (take_word == ADDRESS_BITS'(WORDS - 1))
                check_ok <= d == crc;
            else
                crc <= crc_next(crc, d);
        end

    // Address, enable and mr are retimed on the falling edge. mr follows the
    // synchronised margin only between sequences, so it is settled half a cycle
    // before pd falls and holds until pd has risen again.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b0;
            addr   <= '0;
            mr     <= 1'b0;
        end else begin
            enable <= issue;
            if (issue)
                addr <= issue_word;
            if (!running)
                mr <= margin_sync;
        end

    // Macro clock. The gate's latch holds the enable while clk is high, so a reset
    // in that phase ends mclk at the falling edge rather than at once.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clock)
    );

    sky130_fd_sc_hd__buf_2 clock_driver (
        .A (gated_clock),
        .X (mclk)
    );

endmodule
