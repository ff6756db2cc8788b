`timescale 1ns / 1ps

module sar_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal = 1'b0;
    logic       gain = 1'b0;
    logic       dec = 1'b0;
    logic       load = 1'b0;
    logic       pd = 1'b0;
    logic [8:0] code_in = 9'd0;
    logic [8:0] trim;
    logic       done;
    logic       g32;
    logic       cmpclk;

    sar dut (.*);

    always #2000 clk = ~clk;

    wire [11:0] outputs = {cmpclk, g32, done, trim};
    logic [11:0] unknown = '0;

    task automatic sample;
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    initial begin
        #100;
        rst_n = 1'b0;
        #10;
        sample();
        #9000;
        sample();
        rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #10;
            sample();
            @(negedge clk);
            #10;
            sample();
        end
        for (int i = 0; i < 12; i++)
            if (unknown[i]) $display("unknown output bit %0d (cmpclk g32 done trim[8:0] from 11 down)", i);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
