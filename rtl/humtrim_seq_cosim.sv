// humtrim_seq packed for ngspice d_cosim (Icarus, simulation="ivlng")

`timescale 1ns / 1ps

module humtrim_seq_cosim #(
    parameter int WAKE_CYCLES = 4,
    parameter int WORDS       = 16,
    localparam int ADDRESS_BITS = $clog2(WORDS)
) (
    input  logic [19:0]             pins_in,
    output logic [ADDRESS_BITS+4:0] pins_out
);

    logic                    clk, rst_n, wake, margin;
    logic [15:0]             d;
    logic                    pd, mclk, mr, done, check_ok;
    logic [ADDRESS_BITS-1:0] addr;
    logic [16*WORDS-1:0]     shadow;

    // pin order, first bit of each vector is its MSB
    // pd leaves inverted because d_cosim drives 0 on every output until the
    // first Verilog event, and that 0 must read as powered down.
    assign {clk, rst_n, wake, margin, d} = pins_in;
    assign pins_out = {~pd, mclk, addr, mr, done, check_ok};

    humtrim_seq #(.WAKE_CYCLES(WAKE_CYCLES), .WORDS(WORDS)) seq (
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

    // shadow readout
    //
    // The Icarus shim passes each port through one 32-bit VPI word, so the
    // shadow bits cannot leave as d_cosim outputs. We print them instead,
    // at the first falling clock edge after pd rises, word 0 first. With
    // +shadow_file:NAME in sim_args the line also goes to that file, flushed at
    // once so that the deck can read it before ngspice exits. The plusarg takes
    // a colon because ngspice reads an = inside sim_args as an assignment.
    integer  shadow_fd = 0;
    string   shadow_name, shadow_line;
    logic    report_due = 1'b0;
    realtime report_time;

    initial
        if ($value$plusargs("shadow_file:%s", shadow_name))
            shadow_fd = $fopen(shadow_name, "w");

    always @(posedge pd)
        if (rst_n === 1'b1) begin
            report_due  = 1'b1;
            report_time = $realtime;
        end

    always @(negedge clk)
        if (report_due) begin
            report_due  = 1'b0;
            shadow_line = $sformatf("humtrim_seq shadow t=%0.1fns done=%b check_ok=%b mr=%b",
                                    report_time, done, check_ok, mr);
            for (int word = 0; word < WORDS; word++)
                shadow_line = {shadow_line, $sformatf(" %h", shadow[16*word +: 16])};
            $display("%s", shadow_line);
            if (shadow_fd != 0) begin
                $fdisplay(shadow_fd, "%s", shadow_line);
                $fflush(shadow_fd);
            end
        end

endmodule
