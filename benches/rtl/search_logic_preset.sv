// search logic with a computed start
`timescale 1ns / 1ps

module search_logic_preset (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       search,
    input  logic       trim_test,
    input  logic       decision,
    output logic [6:0] sel,
    output logic       phase,
    output logic       both,
    output logic       bias_on,
    output logic       bypass,
    output logic       busy,
    output logic [2:0] cfg
);

    search_logic logic_core (.*);

    // Place the logic at time 0 in the warm-up period of a search from a settled
    // configuration: bias on, bypass open, the starting configuration applied. The bench's
    // first clock edge ends the warm-up, and the starting sample then goes into capacitor a.
    int start_cfg;
    initial begin
        if ($test$plusargs("sweep"))
            $display("search_logic_preset: no preset, the first search sweeps");
        else if (!$value$plusargs("start_cfg=%d", start_cfg) || start_cfg < 0 || start_cfg > 4)
            $fatal(1, "search_logic_preset: +start_cfg=0..4 or +sweep missing");
        else begin
            logic_core.state       = logic_core.WARM;
            logic_core.search_seen = 1'b1;
            logic_core.swept       = 1'b1;
            logic_core.sweep       = 1'b0;
            logic_core.down        = 1'b0;
            logic_core.first_probe = 1'b0;
            logic_core.reversed    = 1'b0;
            logic_core.best        = start_cfg[2:0];
            logic_core.start_cfg   = start_cfg[2:0];
            logic_core.cfg         = start_cfg[2:0];
            logic_core.phase       = 1'b0;
            logic_core.both        = 1'b0;
            logic_core.bias_on     = 1'b1;
            logic_core.bypass      = 1'b0;
            logic_core.busy        = 1'b1;
            $display("search_logic_preset: warm-up in configuration %0d", start_cfg);
        end
    end

endmodule
