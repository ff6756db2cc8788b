`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       gain,
    input  logic       dec,
    input  logic       load,
    input  logic       pd,
    input  logic [8:0] code_in,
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
    logic       load_pending;
    logic       load_clear;
    logic       load_sync;
    logic       load_applied;
    logic [8:0] load_code;

    // calibrate strobe capture
    // the flop is clocked by cal itself so that a strobe of any width is kept, and it is
    // held clear while busy or pd so that a strobe during a trim or a power-down is ignored
    assign capture_clear = ~rst_n | busy | pd;

    always_ff @(posedge cal or posedge capture_clear)
        if (capture_clear) capture <= 1'b0;
        else               capture <= 1'b1;

    // code load capture
    // the code register is cleared only by reset, so a load that finds the pending flag held
    // clear still writes it. that is harmless, because the register is read only at the edge
    // that applies a pending load, and every load that sets the flag writes the register too
    assign load_clear = ~rst_n | busy | pd | load_applied;

    always_ff @(posedge load or posedge load_clear)
        if (load_clear) load_pending <= 1'b0;
        else            load_pending <= 1'b1;

    always_ff @(posedge load or negedge rst_n)
        if (!rst_n) load_code <= 9'd0;
        else        load_code <= code_in;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync      <= 1'b0;
            load_sync <= 1'b0;
        end else begin
            sync      <= capture;
            load_sync <= load_pending;
        end

    // search and load
    // step 0 waits for the decision at code 0, steps 1 to 8 for bits 7 to 0. pd is asynchronous,
    // so at any edge it steers either the code or finished, never both, and a pd inside the
    // flops' window cannot set done on a mixed code. at the last step it only withholds done,
    // and the idle branch clears a code left without done one edge later
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim         <= 9'd0;
            busy         <= 1'b0;
            finished     <= 1'b0;
            step         <= 4'd0;
            load_applied <= 1'b0;
        end else if (!busy) begin
            load_applied <= 1'b0;
            if (sync) begin
                trim     <= 9'd0;
                busy     <= ~pd;
                finished <= 1'b0;
                step     <= 4'd0;
            end else if (load_sync && !load_applied) begin
                trim         <= load_code;
                finished     <= 1'b1;
                load_applied <= 1'b1;
            end else if (!finished) begin
                trim <= 9'd0;
            end
        end else if (pd && step != 4'd8) begin
            trim <= 9'd0;
            busy <= 1'b0;
            step <= 4'd0;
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
            if (pd) finished <= 1'b0;
        end

    // done drops as soon as a new strobe or load is captured, so a stale code is never flagged
    assign done = finished & ~capture & ~load_pending;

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
