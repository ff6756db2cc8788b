`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 4000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal = 1'b0;
    logic       gain = 1'b1;
    logic       dec = 1'b0;
    logic [8:0] trim;
    logic       done;
    logic       g32;
    logic       cmpclk;

    sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // stage and comparator model, in LSB
    real offset = 0.0;
    real comparator_offset = 0.0;

    function automatic real correction(input logic [8:0] code);
        return code[8] ? real'(code[7:0]) : -real'(code[7:0]);
    endfunction

    always @(negedge cmpclk)
        dec <= (offset - correction(trim) + comparator_offset) > 0.0;

    int checks = 0;
    int failures = 0;
    int recal_failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    function automatic logic [8:0] expected(input real total);
        int magnitude = 0;
        if (total > 0.0) begin
            for (int m = 0; m < 256; m++) if (total - m > 0.0) magnitude = m;
            return {1'b1, 8'(magnitude)};
        end
        for (int m = 0; m < 256; m++) if (total + m <= 0.0) magnitude = m;
        return {1'b0, 8'(magnitude)};
    endfunction

    // monitors
    int  edges = 0;
    int  done_edge = 0;
    int  done_rises = 0;
    int  cmpclk_falls = 0;
    bit  counting = 1'b0;

    always @(posedge cal) if (!dut.busy) begin
        edges = 0;
        done_edge = 0;
        done_rises = 0;
        cmpclk_falls = 0;
        counting = 1'b1;
    end

    always @(posedge clk) if (counting) edges++;

    always @(posedge done) begin
        done_rises++;
        if (done_edge == 0) done_edge = edges;
    end

    always @(negedge cmpclk) begin
        cmpclk_falls++;
        if (rst_n) check(dut.busy, "cmpclk falling edge while idle");
    end

    always @(negedge clk) begin
        #1;
        if (rst_n && !dut.busy) check(cmpclk === 1'b1, "cmpclk not held high while idle");
    end

    always @(gain or g32 or dut.busy) begin
        #1;
        if (rst_n) begin
            if (dut.busy) check(g32 === 1'b1, "g32 low while busy");
            else          check(g32 === gain, "g32 does not follow the gain pin when idle");
        end
    end

    // stimulus helpers
    task automatic strobe_at(input real phase, input real width);
        @(posedge clk);
        #(phase);
        cal = 1'b1;
        #(width);
        cal = 1'b0;
    endtask

    task automatic finish_trim(input int limit);
        for (int k = 0; k < limit && !done; k++) @(posedge clk);
        #10;
    endtask

    task automatic trim_case(input real stage, input real comparator, input real phase, input string name);
        logic [8:0] want;
        offset = stage;
        comparator_offset = comparator;
        want = expected(stage + comparator);
        fork
            strobe_at(phase, 100.0);
            begin
                @(posedge cal);
                #1;
                check(done === 1'b0, {name, ": done not low at once after the strobe"});
            end
        join
        finish_trim(20);
        check(done === 1'b1, {name, ": no done"});
        check(done_edge == 11, $sformatf("%s: done at edge %0d, not 11", name, done_edge));
        check(done_rises == 1, $sformatf("%s: done rose %0d times", name, done_rises));
        check(trim === want, $sformatf("%s: code %b, expected %b", name, trim, want));
        check(cmpclk_falls == 9, $sformatf("%s: %0d comparator decisions, not 9", name, cmpclk_falls));
    endtask

    task automatic hold_check(input int cycles, input string name);
        logic [8:0] kept = trim;
        repeat (cycles) begin
            @(posedge clk);
            dec <= ~dec;
            #10;
            check(trim === kept && done === 1'b1, {name, ": code or done moved after done"});
        end
    endtask

    real stage_offsets [] = '{0.3, -0.3, 3.7, -3.7, 64.5, -64.5, 127.2, -128.6, 200.1, -200.1,
                              254.6, -254.6, 255.4, -255.4, 300.0, -300.0, 1000.0, -1000.0};
    real comparator_offsets [] = '{0.0, 5.35, -5.35};
    real phases [] = '{1.0, 500.0, 1950.0, 2000.0, 2001.0, 3000.0, 3899.0, 3990.0};

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        check(trim === 9'd0 && done === 1'b0 && cmpclk === 1'b1, "outputs after reset");
        #(PERIOD * 2);

        // offsets at the range ends and beyond
        foreach (comparator_offsets[j])
            foreach (stage_offsets[i])
                trim_case(stage_offsets[i], comparator_offsets[j], 300.0,
                          $sformatf("offset %0.1f cmp %0.1f", stage_offsets[i], comparator_offsets[j]));

        // 100 ns strobe at several clock phases
        foreach (phases[i])
            trim_case(-17.4, 0.0, phases[i], $sformatf("phase %0.0f ns", phases[i]));

        // code holds after done
        hold_check(8, "hold");

        // gain pin at 8 through a trim
        gain = 1'b0;
        trim_case(42.3, 0.0, 700.0, "gain 8");
        check(g32 === 1'b0, "g32 not back at 8 after the trim");
        gain = 1'b1;
        #10;
        check(g32 === 1'b1, "g32 not back at 32 after the trim");

        // gain pin toggling during a trim
        fork
            trim_case(-99.6, 1.0, 700.0, "gain toggling");
            repeat (40) begin
                #1300;
                gain = ~gain;
            end
        join
        gain = 1'b1;

        // strobe held past done
        offset = 11.2;
        comparator_offset = 0.0;
        @(posedge clk);
        #200;
        cal = 1'b1;
        #1;
        finish_trim(20);
        check(done_edge == 11, $sformatf("held strobe: done at edge %0d", done_edge));
        check(trim === expected(11.2), "held strobe: code");
        repeat (10) @(posedge clk);
        #10;
        check(!dut.busy && done === 1'b1 && done_rises == 1, "held strobe started a second trim");
        cal = 1'b0;
        repeat (3) @(posedge clk);
        #10;
        check(!dut.busy && done === 1'b1, "release of a held strobe started a trim");

        // strobe while busy
        offset = -33.3;
        fork
            strobe_at(100.0, 100.0);
            begin
                repeat (5) @(posedge clk);
                #1500;
                cal = 1'b1;
                #100;
                cal = 1'b0;
            end
        join
        finish_trim(20);
        check(done_edge == 11, $sformatf("strobe while busy: done at edge %0d", done_edge));
        check(trim === expected(-33.3), "strobe while busy: code");
        repeat (14) @(posedge clk);
        #10;
        check(!dut.busy && done === 1'b1 && done_rises == 1, "strobe while busy started a second trim");

        // second calibration with a changed offset
        recal_failures = failures;
        trim_case(150.7, 0.0, 1234.0, "first calibration");
        fork
            trim_case(-88.8, 0.0, 2345.0, "second calibration");
            begin
                @(posedge cal);
                #1;
                while (!dut.finished) begin
                    check(done === 1'b0, "second calibration: done high before the new code");
                    #50;
                end
            end
        join
        recal_failures = failures - recal_failures;

        // reset in the middle of a trim
        fork
            strobe_at(100.0, 100.0);
            begin
                repeat (6) @(posedge clk);
                #700;
                rst_n = 1'b0;
                #10;
                check(trim === 9'd0 && done === 1'b0 && cmpclk === 1'b1 && g32 === gain && !dut.busy,
                      "outputs during reset");
            end
        join
        #PERIOD;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #10;
        check(!dut.busy && done === 1'b0, "trim resumed after reset");
        trim_case(5.5, 0.0, 300.0, "after reset");

        $display("checks = %0d", checks);
        $display("recal_failures = %0d", recal_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
