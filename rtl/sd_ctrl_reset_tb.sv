// Power-on reset test of sd_ctrl: no output may stay unknown once PD has been high.

`timescale 1ns / 1ps

module sd_ctrl_reset_tb;

    localparam real PERIOD = 31.25;   // ns, 32 MHz

    logic       clk = 1'b0;
    logic       pd;                   // undriven until power-on
    logic       test = 1'b0;
    logic       q = 1'b0;
    logic [3:0] trim_in = 4'd9;
    logic       dout;
    logic       ready;
    logic [3:0] trim;

    sd_ctrl dut (
        .clk(clk), .pd(pd), .test(test), .q(q), .trim_in(trim_in),
        .dout(dout), .ready(ready), .trim(trim)
    );

    integer unknown_outputs = 0;
    integer unknown_before = 0;
    integer checks = 0;
    logic   reset_seen = 1'b0;

    initial forever #(PERIOD / 2) clk = ~clk;

    // DATA INPUTS
    always @(negedge clk) begin
        #(PERIOD / 4);
        q = ~q;
        trim_in = trim_in + 4'd5;
    end

    // CHECKS
    function automatic integer unknown_bits(input logic [5:0] bits);
        unknown_bits = 0;
        for (int i = 0; i < 6; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz) unknown_bits++;
    endfunction

    always @(posedge pd) reset_seen = 1'b1;

    initial begin
        #(PERIOD / 4);
        forever begin
            if (reset_seen) begin
                unknown_outputs += unknown_bits({dout, ready, trim});
                checks++;
            end else begin
                unknown_before += unknown_bits({dout, ready, trim});
            end
            #(PERIOD / 2);
        end
    end

    // SEQUENCE
    // PD rises two clocks in, after the registers have been clocked from an
    // unknown state, as they are while the supply ramps.
    initial begin
        #(2 * PERIOD + 3.0);
        pd = 1'b1;
        #(3 * PERIOD);
        pd = 1'b0;
        #(30 * PERIOD + 5.0);
        pd = 1'b1;
        #(2 * PERIOD);
        pd = 1'b0;
        #(80 * PERIOD);
        test = 1'b1;
        #(10 * PERIOD);

        if (unknown_before == 0)
            $display("note: no output was unknown before the first reset");
        $display("%0d checks after the first reset, %0d unknown output bits before it", checks, unknown_before);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
