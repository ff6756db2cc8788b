`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       gain,
    input  logic       dec,
    output logic [8:0] trim,
    output logic       done,
    output logic       g32,
    output logic       cmpclk
);

    logic       capture;
    logic       capture_clear;
    logic       sync;
    logic       busy;
    logic       finished;
    logic [3:0] step;
    logic       compare_enable;

    // calibrate strobe capture
    // the flop is clocked by cal itself so that a strobe of any width is kept, and it is
    // held clear while busy so that a strobe during a trim is ignored
    assign capture_clear = ~rst_n | busy;

    always_ff @(posedge cal or posedge capture_clear)
        if (capture_clear) capture <= 1'b0;
        else               capture <= 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 1'b0;
        else        sync <= capture;

    // search
    // step 0 waits for the decision at code 0, steps 1 to 8 for bits 7 to 0
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim     <= 9'd0;
            busy     <= 1'b0;
            finished <= 1'b0;
            step     <= 4'd0;
        end else if (!busy) begin
            if (sync) begin
                trim     <= 9'd0;
                busy     <= 1'b1;
                finished <= 1'b0;
                step     <= 4'd0;
            end
        end else if (step == 4'd0) begin
            trim[8] <= dec;
            trim[7] <= 1'b1;
            step    <= 4'd1;
        end else begin
            if (dec != trim[8]) trim[4'd8 - step] <= 1'b0;
            if (step == 4'd8) begin
                busy     <= 1'b0;
                finished <= 1'b1;
            end else begin
                trim[4'd7 - step] <= 1'b1;
            end
            step <= step + 4'd1;
        end

    // done drops as soon as a new strobe is captured, so a stale code is never flagged
    assign done = finished & ~capture;

    assign g32 = busy | gain;

    // comparator clock gate
    // cmpclk rests high, which holds the comparator's latch in reset while no search runs;
    // the enable rises on the falling edge after busy, so the first low phase decides
    // code 0, and busy closes the gate at the edge that ends the search, while clk is high
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) compare_enable <= 1'b0;
        else        compare_enable <= busy;

    assign cmpclk = clk | ~(compare_enable & busy);

endmodule
