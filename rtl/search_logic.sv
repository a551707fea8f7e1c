// didymorect search logic
`timescale 1ns / 1ps

module search_logic (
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

    // configurations: 0 to 4 for 12, 6, 4, 3 and 2 stages
    localparam logic [2:0] CFG_FIRST = 3'd0;
    localparam logic [2:0] CFG_LAST  = 3'd4;

    typedef enum logic [1:0] {IDLE, WARM, FIRST, PROBE} state_t;

    state_t     state;
    logic       search_seen;
    logic       swept;
    logic       sweep;
    logic       down;
    logic       first_probe;
    logic       reversed;
    logic [2:0] best;
    logic [2:0] start_cfg;

    // new sample against the held reference
    logic better;
    assign better = phase ? ~decision : decision;

    // next configuration in the climb's direction
    logic       step_ok;
    logic [2:0] step_cfg;
    assign step_ok  = down ? (cfg != CFG_LAST) : (cfg != CFG_FIRST);
    assign step_cfg = down ? cfg + 3'd1 : cfg - 3'd1;

    // reverse probe from the starting configuration
    logic       back_ok;
    logic [2:0] back_cfg;
    assign back_ok  = down ? (start_cfg != CFG_FIRST) : (start_cfg != CFG_LAST);
    assign back_cfg = down ? start_cfg - 3'd1 : start_cfg + 3'd1;

    // breaks 2/3 3/4 4/5 6/7 8/9 9/10 10/11 on sel[0] to sel[6]
    always_comb begin
        case (cfg)
            3'd1:    sel = 7'b0001000;
            3'd2:    sel = 7'b0010100;
            3'd3:    sel = 7'b0101010;
            3'd4:    sel = 7'b1011101;
            default: sel = 7'b0000000;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            search_seen <= 1'b0;
            swept       <= 1'b0;
            sweep       <= 1'b0;
            down        <= 1'b0;
            first_probe <= 1'b0;
            reversed    <= 1'b0;
            best        <= CFG_FIRST;
            start_cfg   <= CFG_FIRST;
            cfg         <= CFG_FIRST;
            phase       <= 1'b0;
            both        <= 1'b0;
            bias_on     <= 1'b0;
            bypass      <= 1'b1;
            busy        <= 1'b0;
        end else begin
            search_seen <= search;

            case (state)
                // trim mode keeps the bias on and both capacitors together
                IDLE: begin
                    bias_on <= trim_test;
                    both    <= trim_test;
                    phase   <= 1'b0;
                    // start on a rising search request
                    if (search && !search_seen && !trim_test) begin
                        state   <= WARM;
                        busy    <= 1'b1;
                        bias_on <= 1'b1;
                        both    <= 1'b0;
                        bypass  <= 1'b0;
                        sweep   <= ~swept;
                    end
                end

                // bias start and sensor settling; the sample is not used
                WARM: begin
                    state     <= FIRST;
                    phase     <= 1'b0;
                    start_cfg <= sweep ? CFG_FIRST : cfg;
                    cfg       <= sweep ? CFG_FIRST : cfg;
                end

                // starting sample goes into capacitor a
                FIRST: begin
                    state       <= PROBE;
                    best        <= cfg;
                    first_probe <= 1'b1;
                    reversed    <= 1'b0;
                    phase       <= 1'b1;
                    if (sweep || cfg == CFG_FIRST) begin
                        down <= 1'b1;
                        cfg  <= cfg + 3'd1;
                    end else begin
                        down <= 1'b0;
                        cfg  <= cfg - 3'd1;
                    end
                end

                PROBE: begin
                    if (better) begin
                        // keep the probe and go on in the same direction
                        best        <= cfg;
                        first_probe <= 1'b0;
                        if (step_ok) begin
                            cfg   <= step_cfg;
                            phase <= ~phase;
                        end else begin
                            state   <= IDLE;
                            busy    <= 1'b0;
                            bias_on <= 1'b0;
                            bypass  <= 1'b1;
                            swept   <= 1'b1;
                        end
                    end else if (first_probe && !reversed && !sweep && back_ok) begin
                        // overwrite the worse probe; the starting sample stays held
                        reversed <= 1'b1;
                        down     <= ~down;
                        cfg      <= back_cfg;
                    end else begin
                        state   <= IDLE;
                        cfg     <= best;
                        busy    <= 1'b0;
                        bias_on <= 1'b0;
                        bypass  <= 1'b1;
                        swept   <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
