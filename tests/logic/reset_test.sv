// search logic reset test
`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       search = 1'bx;
    logic       trim_test = 1'bx;
    logic       decision = 1'bx;
    logic [6:0] sel;
    logic       phase, both, bias_on, bypass, busy;
    logic [2:0] cfg;
    int         unknown = 0;
    int         checks = 0;

    search_logic dut (.*);

    always #5000 clk = ~clk;

    // count output bits that are x or z
    task automatic check(input string when);
        logic [15:0] outputs;
        outputs = {sel, phase, both, bias_on, bypass, busy, cfg};
        checks++;
        for (int i = 0; i < 15; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        $display("reset_test: %s outputs=%b", when, outputs[14:0]);
    endtask

    initial begin
        // assert reset before any clock, inputs still unknown
        #1 rst_n = 1'b0;
        #1 check("reset asserted, no clock");
        @(posedge clk);
        #1 check("reset held over a clock");
        if (bypass !== 1'b1 || bias_on !== 1'b0 || busy !== 1'b0 || cfg !== 3'd0) begin
            $display("reset_test: wrong reset state");
            unknown++;
        end

        // release with inputs driven and run idle clocks
        search = 1'b0;
        trim_test = 1'b0;
        decision = 1'b0;
        #100 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check("idle after release");

        // reset in the middle of a search closes the bypass at once
        search = 1'b1;
        repeat (3) @(posedge clk);
        #1 check("searching");
        #2000 rst_n = 1'b0;
        #1 check("reset during a search");
        if (bypass !== 1'b1 || bias_on !== 1'b0) begin
            $display("reset_test: asynchronous reset did not close the bypass");
            unknown++;
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
