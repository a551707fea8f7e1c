// search logic with an ideal plant
`timescale 1ns / 1ps

module search_ideal;

    // pin timing of the transistor benches (benches/inc/pins.inc); a climb from a preset
    // start has no reset and its first clock edge later
    localparam realtime T_RESET  = 200ns;
    localparam realtime T_SEARCH = 1us;
    localparam realtime T_LOGIC  = 400ns;
    realtime            t_clock;
    logic               sweep;

    logic       clk = 1'b0;
    logic       lclk = 1'b0;
    logic       rst_n = 1'b1;
    logic       search = 1'b0;
    logic       trim_test = 1'b0;
    logic       decision = 1'b0;
    logic [6:0] sel;
    logic       phase, both, bias_on, bypass, busy;
    logic [2:0] cfg;

    search_logic_preset dut (
        .clk(lclk), .rst_n, .search, .trim_test, .decision,
        .sel, .phase, .both, .bias_on, .bypass, .busy, .cfg
    );

    real current [5];
    real held_a = 0.0;
    real held_b = 0.0;
    int  periods;
    realtime reads [12];

    // clock and the delayed logic clock
    initial begin
        real clock_us, early_us, early_end_us;
        sweep = $test$plusargs("sweep");
        // the transistor bench's timing comes from benches/search/search.tcl
        if (!$value$plusargs("clock_us=%f", clock_us))
            $fatal(1, "search_ideal: +clock_us missing");
        t_clock = clock_us * 1us;
        if ($value$plusargs("early_us=%f", early_us)) begin
            if (!$value$plusargs("early_end_us=%f", early_end_us) || early_end_us <= early_us || early_end_us >= clock_us)
                $fatal(1, "search_ideal: +early_end_us between +early_us and +clock_us missing");
            #(early_us * 1us) clk = 1'b1;
            #((early_end_us - early_us) * 1us) clk = 1'b0;
        end
        #(t_clock - $realtime);
        forever begin
            clk = 1'b1;
            #5us clk = 1'b0;
            #5us;
        end
    end
    always @(clk) lclk <= #(T_LOGIC) clk;

    // hold what the low half tracked, compare just after the rising edge
    always @(posedge clk) begin
        if (both || !phase) held_a = current[cfg];
        if (both || phase) held_b = current[cfg];
        #50ns decision = held_a > held_b;
    end

    initial begin
        foreach (current[i]) begin
            real value;
            if (!$value$plusargs($sformatf("i%0d=%%f", i), value))
                $fatal(1, "search_ideal: +i%0d=<current> missing", i);
            current[i] = value;
        end
        if (!$value$plusargs("periods=%d", periods) || periods < 1 || periods > 12)
            $fatal(1, "search_ideal: +periods=1..12 missing");

        for (int k = 0; k < periods; k++) begin
            real read_us;
            if (!$value$plusargs($sformatf("read%0d_us=%%f", k), read_us))
                $fatal(1, "search_ideal: +read%0d_us=<time> missing", k);
            reads[k] = read_us * 1us;
            if (k > 0 && reads[k] <= reads[k - 1])
                $fatal(1, "search_ideal: read times must rise");
        end

        // pins from reset, or a climb requested at once
        #1;
        if (sweep) begin
            #(T_RESET) rst_n = 1'b0;
            #300ns rst_n = 1'b1;
            #(T_SEARCH - T_RESET - 300ns) search = 1'b1;
        end else begin
            search = 1'b1;
        end
    end

    // configuration in each period, read where the transistor bench reads it
    initial begin
        #1;
        for (int k = 0; k < periods; k++) begin
            #(reads[k] - $realtime);
            $display("period %0d cfg %0d busy %0d", k, cfg, busy);
        end
        $finish;
    end

endmodule
