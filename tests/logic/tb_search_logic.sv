// search logic sequence bench
`timescale 1ns / 1ps

module tb_search_logic;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       search = 1'b0;
    logic       trim_test = 1'b0;
    logic       decision = 1'b0;
    logic [6:0] sel;
    logic       phase, both, bias_on, bypass, busy;
    logic [2:0] cfg;

    search_logic dut (.*);

    // plant: output current of each configuration and the two held samples
    real current [5];
    real held_a = 0.0;
    real held_b = 0.0;
    int  failures = 0;
    int  periods;
    string probes;

    always #5000 clk = ~clk;

    // track in the low half, compare before the next rising edge
    always @(negedge clk) begin
        if (both || !phase) held_a = current[cfg];
        if (both || phase) held_b = current[cfg];
        decision <= held_a > held_b;
        if (busy) probes = {probes, $sformatf(" %0d", cfg)};
    end

    task automatic load(input real c0, c1, c2, c3, c4);
        current[0] = c0; current[1] = c1; current[2] = c2; current[3] = c3; current[4] = c4;
    endtask

    task automatic run_search(output int chosen);
        probes = "";
        @(posedge clk); #10 search = 1'b1;
        @(posedge clk); #10;
        periods = 0;
        while (busy && periods < 20) begin
            @(posedge clk); #10;
            periods++;
        end
        search = 1'b0;
        chosen = cfg;
    endtask

    task automatic expect_search(input string name, input int want, input int max_periods);
        int chosen;
        run_search(chosen);
        if (chosen !== want || periods > max_periods || bypass !== 1'b1 || bias_on !== 1'b0) begin
            failures++;
            $display("FAIL %s: chose %0d after %0d periods (want %0d within %0d), probes%s",
                     name, chosen, periods, want, max_periods, probes);
        end else
            $display("pass %s: chose %0d after %0d periods, probes%s", name, chosen, periods, probes);
    endtask

    initial begin
        search = 1'b0;
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;

        // full sweeps after reset
        load(10, 20, 30, 25, 5);
        expect_search("sweep peak in the middle", 2, 7);

        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        load(1, 2, 3, 4, 5);
        expect_search("sweep rising to the end", 4, 7);

        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        load(5, 4, 3, 2, 1);
        expect_search("sweep falling from the start", 0, 7);

        // later searches climb from the present configuration
        load(5, 4, 3, 2, 1);
        expect_search("climb from 0 to its only neighbour, stays", 0, 7);
        load(1, 2, 3, 4, 5);
        expect_search("climb from 0 to the end", 4, 7);
        load(5, 4, 3, 2, 1);
        expect_search("climb from 4 to its only neighbour and on", 0, 7);

        // reverse probe against the held starting sample
        load(1, 2, 3, 4, 5);
        expect_search("climb back to 4", 4, 7);
        load(1, 3, 4, 6, 4.5);
        expect_search("from 4: probe 3 better, 2 worse", 3, 7);
        load(1, 3, 4, 3.5, 1);
        expect_search("from 3: probe 2 better", 2, 7);
        load(1, 3, 4, 6, 1);
        expect_search("from 2: probe 1 worse, reverse 3 better, 4 worse", 3, 7);
        load(1, 5, 4, 4.5, 1);
        expect_search("from 3: probe 2 worse, reverse 4 worse", 3, 7);
        load(1, 3, 2, 5, 4);
        expect_search("from 3: reverse 4 above probe 2 but below the start", 3, 7);

        // trim mode
        trim_test = 1'b1;
        repeat (2) @(posedge clk);
        #10;
        if (!both || !bias_on || busy || cfg !== 3'd3) begin
            failures++;
            $display("FAIL trim mode: both=%b bias_on=%b busy=%b cfg=%0d", both, bias_on, busy, cfg);
        end else
            $display("pass trim mode: bias on, both capacitors together, cfg kept");
        search = 1'b1;
        repeat (3) @(posedge clk);
        #10;
        if (busy) begin
            failures++;
            $display("FAIL trim mode: a search started");
        end
        search = 1'b0;
        trim_test = 1'b0;
        repeat (2) @(posedge clk);
        #10;
        if (both || bias_on) begin
            failures++;
            $display("FAIL trim mode did not end");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
