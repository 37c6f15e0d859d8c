// Output register, wake-up counter and trim latch of the modulator.

`timescale 1ns / 1ps

module sd_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       test,
    input  logic       q,
    input  logic [3:0] trim_in,
    output logic       dout,
    output logic       ready,
    output logic [3:0] trim
);

    // RESET SYNCHRONISER
    // PD sets every register at once, but is released only through these two
    // stages so that no register leaves reset close to a clock edge. They are
    // counted in the 66 clocks to READY.
    logic [1:0] wake;
    logic       run;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) wake <= 2'b00;
        else    wake <= {wake[0], 1'b1};
    end

    assign run = wake[1];

    // WAKE-UP COUNT
    logic [5:0] count;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 6'd1;
            ready <= (count == 6'd63);
        end
    end

    // TRIM LATCH
    // TEST keeps it open after READY, so that a tester can step the code.
    always_ff @(posedge clk or negedge run) begin
        if (!run)                trim <= '0;
        else if (!ready || test) trim <= trim_in;
    end

    // OUTPUT BIT
    // q settles during phase 1, so it is taken at the start of phase 2.
    always_ff @(negedge clk or negedge run) begin
        if (!run) dout <= 1'b0;
        else      dout <= q;
    end

endmodule
