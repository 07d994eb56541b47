// Smoke test of the macro model: release, two reads, power-down.

`timescale 1ns / 1ps

module humtrim_model_smoke #(
    parameter int WORDS = 16
);

    localparam int ADDRESS_BITS = $clog2(WORDS);

    logic                    pd = 1'b1;
    logic                    clk = 1'b0;
    logic [ADDRESS_BITS-1:0] a = '0;
    logic [15:0]             d;
    int                      failures = 0;

    // Icarus takes no string expression as a parameter, so each size has its own instance.
    if (WORDS == 32) begin : macro
        humtrim_model #(.CODE_FILE("codes32/alternating.hex"), .WORDS(32))
            dut (.PD(pd), .CLK(clk), .A(a), .MR(1'b0), .D(d));
    end else begin : macro
        humtrim_model #(.CODE_FILE("codes/alternating.hex")) dut (.PD(pd), .CLK(clk), .A(a), .MR(1'b0), .D(d));
    end

    task automatic read_word(input logic [ADDRESS_BITS-1:0] word, input logic [15:0] expected);
        a = word;
        #25 clk = 1'b1;
        #1 if (d === expected) begin
            $display("smoke: D changed before the access time");
            failures++;
        end
        #24 clk = 1'b0;
        if (d !== expected) begin
            $display("smoke: word %0d read %h, expected %h", word, d, expected);
            failures++;
        end
    endtask

    initial begin
        #100 pd = 1'b0;
        #400;
        read_word(ADDRESS_BITS'(15), 16'haaaa);
        read_word(ADDRESS_BITS'(14), 16'h5555);
        read_word(ADDRESS_BITS'(WORDS - 1), 16'haaaa);
        #100 pd = 1'b1;
        #1 if (d !== 16'h0000) begin
            $display("smoke: D not clamped in power-down");
            failures++;
        end
        #100;
        $display("access_ns = %.3f", macro.dut.access_ns);
        $display("read_pj = %.3f", macro.dut.read_pj);
        $display("energy_pj = %.3f", macro.dut.supply_energy() * 1.0e12);
        $display("reads = %0d", macro.dut.reads);
        if (macro.dut.reads != 3) failures++;
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "smoke: failed");
        $finish;
    end

endmodule
