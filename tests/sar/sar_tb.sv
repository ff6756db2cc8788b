`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 4000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal = 1'b0;
    logic       gain = 1'b1;
    logic       dec = 1'b0;
    logic       load = 1'b0;
    logic       pd = 1'b0;
    logic [8:0] code_in = 9'd0;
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
    int  busy_rises = 0;
    bit  counting = 1'b0;

    task automatic restart_counts;
        edges = 0;
        done_edge = 0;
        done_rises = 0;
        cmpclk_falls = 0;
        busy_rises = 0;
        counting = 1'b1;
    endtask

    always @(posedge cal) if (!dut.busy) restart_counts();
    always @(posedge load) if (!dut.busy) restart_counts();

    always @(posedge dut.busy) busy_rises++;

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

    // code load helpers
    task automatic load_at(input real phase, input real width, input logic [8:0] code);
        code_in = code;
        @(posedge clk);
        #(phase);
        load = 1'b1;
        #(width);
        load = 1'b0;
    endtask

    // code_in moves to its complement 1 ns after the rising edge of load
    task automatic load_then_change(input real phase, input real width, input logic [8:0] code);
        code_in = code;
        @(posedge clk);
        #(phase);
        load = 1'b1;
        #1;
        code_in = ~code;
        #(width - 1.0);
        load = 1'b0;
    endtask

    task automatic load_case(input logic [8:0] code, input real phase, input bit change, input string name);
        logic [8:0] previous = trim;
        fork
            if (change) load_then_change(phase, 100.0, code);
            else        load_at(phase, 100.0, code);
            begin
                @(posedge load);
                #1;
                check(done === 1'b0, {name, ": done not low at once after the load"});
                @(posedge clk);
                #10;
                check(trim === previous && done === 1'b0, {name, ": code or done moved at the synchroniser edge"});
                @(posedge clk);
                #10;
                check(trim === code && done === 1'b1,
                      $sformatf("%s: code %b with done %b at the second edge, expected %b", name, trim, done, code));
            end
        join
        repeat (4) @(posedge clk);
        #10;
        check(trim === code && done === 1'b1, {name, ": code or done moved after the load"});
        check(done_edge == 2, $sformatf("%s: done at edge %0d, not 2", name, done_edge));
        check(done_rises == 1, $sformatf("%s: done rose %0d times", name, done_rises));
        check(cmpclk_falls == 0, $sformatf("%s: %0d comparator decisions, not 0", name, cmpclk_falls));
        check(busy_rises == 0, {name, ": the load started a trim"});
    endtask

    // power-down helpers
    task automatic idle_check(input int cycles, input logic [8:0] code, input logic flag, input string name);
        repeat (cycles) begin
            @(posedge clk);
            dec <= ~dec;
            #10;
            check(trim === code && done === flag && !dut.busy && cmpclk === 1'b1,
                  $sformatf("%s: code %b done %b busy %b, expected %b done %b idle", name, trim, done,
                            dut.busy, code, flag));
        end
    endtask

    // edge counts start at the strobe, so pd rises in the period after edge n
    task automatic pd_in_trim(input int n, input real phase, input string name);
        int falls;
        offset = 77.7;
        comparator_offset = 0.0;
        fork
            strobe_at(100.0, 100.0);
            begin
                repeat (n + 1) @(posedge clk);
                #(phase);
                pd = 1'b1;
                @(posedge clk);
                #10;
                falls = cmpclk_falls;
                check(trim === 9'd0 && done === 1'b0 && !dut.busy && cmpclk === 1'b1 && g32 === gain,
                      $sformatf("%s: code %b done %b busy %b cmpclk %b at the next edge", name, trim, done,
                                dut.busy, cmpclk));
            end
        join
        idle_check(4, 9'd0, 1'b0, name);
        check(cmpclk_falls == falls, $sformatf("%s: %0d comparator decisions after the trim ended", name, cmpclk_falls - falls));
        pd = 1'b0;
        idle_check(4, 9'd0, 1'b0, {name, ", pd low again"});
    endtask

    real stage_offsets [] = '{0.3, -0.3, 3.7, -3.7, 64.5, -64.5, 127.2, -128.6, 200.1, -200.1,
                              254.6, -254.6, 255.4, -255.4, 300.0, -300.0, 1000.0, -1000.0};
    real comparator_offsets [] = '{0.0, 5.35, -5.35};
    real phases [] = '{1.0, 500.0, 1950.0, 2000.0, 2001.0, 3000.0, 3899.0, 3990.0};

    task automatic load_cases;
        // code load at several clock phases, gain at 32 and 8
        foreach (phases[i])
            load_case(9'(32 * i + 7) | (i[0] ? 9'h100 : 9'h000), phases[i], 1'b0,
                      $sformatf("load phase %0.0f ns", phases[i]));
        gain = 1'b0;
        load_case(9'h0A5, 700.0, 1'b0, "load gain 8");
        check(g32 === 1'b0, "g32 not at 8 after a load at gain 8");
        gain = 1'b1;
        #10;

        // range ends and both zeros, bit 8 set counting positive
        load_case(9'h1FF, 300.0, 1'b0, "load +255");
        check(correction(trim) == 255.0, "load +255: model correction");
        load_case(9'h0FF, 300.0, 1'b0, "load -255");
        check(correction(trim) == -255.0, "load -255: model correction");
        load_case(9'h100, 300.0, 1'b0, "load sign 1 magnitude 0");
        load_case(9'h0FF, 300.0, 1'b0, "load -255 again");
        load_case(9'h000, 300.0, 1'b0, "load sign 0 magnitude 0");

        // code_in moving right after the load edge
        load_case(9'h15A, 300.0, 1'b1, "code_in changed after the edge");
        load_case(9'h0C3, 3990.0, 1'b1, "code_in changed after a late edge");
        fork
            load_then_change(700.0, 9000.0, 9'h1E1);
            begin
                repeat (4) @(posedge clk);
                #10;
                check(trim === 9'h1E1 && done === 1'b1, "load held high: code not the one at the edge");
            end
        join
        idle_check(3, 9'h1E1, 1'b1, "load held high");

        // second load three periods after the first, from just after an edge
        fork
            load_at(1.0, 100.0, 9'h0AA);
            begin
                @(posedge load);
                #(3 * PERIOD + 50.0);
                code_in = 9'h155;
                load = 1'b1;
                #100;
                load = 1'b0;
            end
        join
        repeat (3) @(posedge clk);
        #10;
        check(trim === 9'h155 && done === 1'b1 && done_rises == 1 && done_edge == 2,
              "second load three periods later: not applied");

        // load during a trim
        offset = -61.3;
        comparator_offset = 0.0;
        fork
            strobe_at(100.0, 100.0);
            begin
                repeat (5) @(posedge clk);
                #1500;
                code_in = 9'h1AA;
                load = 1'b1;
                #100;
                load = 1'b0;
            end
        join
        finish_trim(20);
        check(done_edge == 11, $sformatf("load during a trim: done at edge %0d", done_edge));
        check(trim === expected(-61.3), "load during a trim: code");
        check(cmpclk_falls == 9, $sformatf("load during a trim: %0d comparator decisions", cmpclk_falls));
        idle_check(4, expected(-61.3), 1'b1, "load during a trim");
        check(done_rises == 1, "load during a trim: done rose twice");

        // load in the last period of a trim
        offset = 19.6;
        fork
            strobe_at(100.0, 100.0);
            begin
                repeat (11) @(posedge clk);
                #3000;
                code_in = 9'h0E7;
                load = 1'b1;
                #100;
                load = 1'b0;
            end
        join
        finish_trim(20);
        check(done_edge == 11 && trim === expected(19.6), "load in the last period: trim");
        idle_check(4, expected(19.6), 1'b1, "load in the last period");

        // load and strobe seen at the same synchroniser edge
        offset = 45.8;
        fork
            strobe_at(300.0, 100.0);
            load_at(300.0, 100.0, 9'h001);
        join
        finish_trim(20);
        check(done_edge == 11 && done_rises == 1, $sformatf("load with strobe: done at edge %0d", done_edge));
        check(trim === expected(45.8) && cmpclk_falls == 9, "load with strobe: the trim did not run");
        idle_check(4, expected(45.8), 1'b1, "load with strobe");

        offset = -12.1;
        fork
            strobe_at(3000.0, 100.0);
            load_at(500.0, 100.0, 9'h1C4);
        join
        finish_trim(20);
        check(done_edge == 11 && done_rises == 1, $sformatf("load before strobe: done at edge %0d", done_edge));
        check(trim === expected(-12.1) && cmpclk_falls == 9, "load before strobe: the trim did not run");
        idle_check(4, expected(-12.1), 1'b1, "load before strobe");

        offset = 99.9;
        fork
            strobe_at(500.0, 100.0);
            load_at(3000.0, 100.0, 9'h023);
        join
        finish_trim(20);
        check(done_edge == 11 && done_rises == 1, $sformatf("load after strobe: done at edge %0d", done_edge));
        check(trim === expected(99.9) && cmpclk_falls == 9, "load after strobe: the trim did not run");
        idle_check(4, expected(99.9), 1'b1, "load after strobe");

        // reset clears the code and the held code, and a load after it applies
        load_case(9'h0C3, 500.0, 1'b0, "load before reset");
        @(posedge clk);
        #900;
        rst_n = 1'b0;
        #10;
        check(trim === 9'd0 && done === 1'b0 && dut.load_code === 9'd0, "reset: code or held code kept");
        #500;
        code_in = 9'h17E;
        load = 1'b1;
        #100;
        load = 1'b0;
        #PERIOD;
        check(dut.load_code === 9'd0 && !dut.load_pending, "load during reset captured");
        rst_n = 1'b1;
        idle_check(4, 9'd0, 1'b0, "load during reset");
        load_case(9'h13C, 1950.0, 1'b0, "load after reset");
    endtask

    task automatic power_down_cases;
        // strobe and load while pd is high
        pd = 1'b1;
        idle_check(2, 9'h13C, 1'b1, "pd high, idle");
        @(posedge clk);
        #700;
        cal = 1'b1;
        #1;
        check(done === 1'b1, "strobe while pd high: done fell");
        #100;
        cal = 1'b0;
        idle_check(4, 9'h13C, 1'b1, "strobe while pd high");
        @(posedge clk);
        #700;
        code_in = 9'h0F0;
        load = 1'b1;
        #1;
        check(done === 1'b1, "load while pd high: done fell");
        #100;
        load = 1'b0;
        idle_check(4, 9'h13C, 1'b1, "load while pd high");
        @(posedge clk);
        #700;
        cal = 1'b1;
        load = 1'b1;
        #PERIOD;
        pd = 1'b0;
        #PERIOD;
        cal = 1'b0;
        load = 1'b0;
        idle_check(4, 9'h13C, 1'b1, "strobe and load held across the fall of pd");
        check(busy_rises == 0 && cmpclk_falls == 0 && done_rises == 0, "pd high: a strobe or load acted");

        // pd during a trim, at both clock phases and several steps
        pd_in_trim(1, 700.0, "pd after the first synchroniser edge");
        pd_in_trim(2, 700.0, "pd in the first decision, clk high");
        pd_in_trim(2, 2500.0, "pd in the first decision, clk low");
        pd_in_trim(5, 700.0, "pd mid trim, clk high");
        pd_in_trim(5, 2500.0, "pd mid trim, clk low");
        pd_in_trim(9, 3900.0, "pd in bit 1");
        trim_case(-7.7, 0.0, 300.0, "trim after pd");

        // pd in the last period: bit 0 is decided without done, and the code clears one edge later
        offset = 77.7;
        fork
            strobe_at(100.0, 100.0);
            begin
                repeat (11) @(posedge clk);
                #2500;
                pd = 1'b1;
                @(posedge clk);
                #10;
                check(trim === expected(77.7) && done === 1'b0 && !dut.busy && cmpclk === 1'b1,
                      "pd in the last period: state at edge 11");
                @(posedge clk);
                #10;
                check(trim === 9'd0 && done === 1'b0, "pd in the last period: code not cleared at edge 12");
            end
        join
        idle_check(3, 9'd0, 1'b0, "pd in the last period");
        pd = 1'b0;

        // pd before the first synchroniser edge drops a strobe or a load, and the old code stays valid
        trim_case(23.4, 0.0, 300.0, "before a dropped strobe");
        fork
            strobe_at(100.0, 100.0);
            begin
                @(posedge cal);
                #1000;
                pd = 1'b1;
                #1;
                check(done === 1'b1, "strobe dropped by pd: done not back high");
            end
        join
        idle_check(4, expected(23.4), 1'b1, "strobe dropped by pd");
        pd = 1'b0;
        idle_check(3, expected(23.4), 1'b1, "strobe dropped by pd, pd low again");

        fork
            load_at(100.0, 100.0, 9'h066);
            begin
                @(posedge load);
                #1000;
                pd = 1'b1;
                #1;
                check(done === 1'b1, "load dropped by pd: done not back high");
            end
        join
        idle_check(4, expected(23.4), 1'b1, "load dropped by pd");
        pd = 1'b0;
        idle_check(3, expected(23.4), 1'b1, "load dropped by pd, pd low again");

        // a load already through the synchroniser when pd rises is applied
        fork
            load_at(100.0, 100.0, 9'h08B);
            begin
                @(posedge load);
                @(posedge clk);
                #700;
                pd = 1'b1;
                @(posedge clk);
                #10;
                check(trim === 9'h08B && done === 1'b1, "load synchronised before pd: not applied");
            end
        join
        idle_check(3, 9'h08B, 1'b1, "load synchronised before pd");
        pd = 1'b0;

        // code kept through power-down while idle, after a trim and after a load
        trim_case(-150.2, 0.0, 300.0, "before power-down");
        pd = 1'b1;
        idle_check(10, expected(-150.2), 1'b1, "power-down after a trim");
        pd = 1'b0;
        idle_check(3, expected(-150.2), 1'b1, "wake after a trim");
        load_case(9'h1B7, 1000.0, 1'b0, "load before power-down");
        @(posedge clk);
        #3000;
        pd = 1'b1;
        idle_check(10, 9'h1B7, 1'b1, "power-down after a load");
        pd = 1'b0;
        idle_check(3, 9'h1B7, 1'b1, "wake after a load");
    endtask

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

        load_cases();
        power_down_cases();

        $display("checks = %0d", checks);
        $display("recal_failures = %0d", recal_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
