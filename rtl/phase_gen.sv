// Chopper phase generator

module phase_gen (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic [1:0] dt,
    output logic       p1n,
    output logic       p2,
    output logic       po1n,
    output logic       settlen,
    output logic       presetn
);

    // Restart the counter inside phase 1, at the largest gap, so that leaving
    // reset makes no edge on any phase for every DT.
    localparam logic [6:0] COUNT_START = 7'd4;
    localparam logic [5:0] SETTLE_PERIODS = 6'd32;
    localparam logic [5:0] PRESET_PERIODS = 6'd4;

    logic       arm;
    logic [1:0] sync;
    logic       run;
    logic [6:0] count;
    logic [6:0] count_next;
    logic [2:0] gap;
    logic [5:0] periods;

    logic ph1_next;
    logic ph2_next;
    logic pho1_next;
    logic release_next;

    assign arm = en & ready;
    assign run = sync[1];

    // Synchronise reset release
    always_ff @(posedge clk or negedge arm) begin
        if (!arm) sync <= 2'b00;
        else      sync <= {sync[0], 1'b1};
    end

    // Divide by 128
    assign count_next = count + 7'd1;

    always_ff @(posedge clk or negedge run) begin
        if (!run) count <= COUNT_START;
        else      count <= count_next;
    end

    // Sample the gap once a period
    // The gap follows DT through reset instead of being cleared, so the
    // first period after reset already has its own dead time.
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge clk) begin
        if (!run || count == 7'd127) gap <= {1'b0, dt} + 3'd1;
    end
    /* verilator lint_on SYNCASYNCNET */

    // Count periods while settling
    always_ff @(posedge clk or negedge run) begin
        if (!run)
            periods <= 6'd0;
        else if (count == 7'd127 && periods != SETTLE_PERIODS)
            periods <= periods + 6'd1;
    end

    // Decode the next count
    assign ph1_next  = !count_next[6] && count_next[5:0] >= {3'b000, gap};
    assign ph2_next  =  count_next[6] && count_next[5:0] >= {3'b000, gap};
    assign pho1_next = count_next >= {4'b0000, gap} && count_next < 7'd64 + {4'b0000, gap};
    assign release_next = periods == SETTLE_PERIODS && count_next == 7'd32 + {5'b00000, gap[2:1]};

    // Register the outputs, all zero when parked
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            p1n     <= 1'b0;
            p2      <= 1'b0;
            po1n    <= 1'b0;
            settlen <= 1'b0;
            presetn <= 1'b0;
        end else begin
            p1n     <= !ph1_next;
            p2      <= ph2_next;
            po1n    <= !pho1_next;
            settlen <= settlen || release_next;
            presetn <= presetn || periods == PRESET_PERIODS;
        end
    end

endmodule
