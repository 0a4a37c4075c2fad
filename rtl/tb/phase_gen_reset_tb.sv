// Phase generator reset test

`timescale 1ns / 1ps

module phase_gen_reset_tb;

    localparam real HALF_CLOCK_NS = 0.5e9 / 2.56e6;
    localparam int PERIOD_CLOCKS = 128;
    localparam int CASES = 3;
    localparam int RAMP = 0;
    localparam int ENABLE_LOW = 1;
    localparam int BOTH_LOW = 2;

    // Reset and run lengths in clocks
    localparam int HOLD_CLOCKS = 20;
    localparam int READY_LEAD_CLOCKS = 5;
    localparam int FIRST_RUN_CLOCKS = 34 * PERIOD_CLOCKS;
    localparam int SECOND_RUN_CLOCKS = 6 * PERIOD_CLOCKS;
    localparam int MIN_PH1_EDGES = 60;

    // Inputs settle from unknown levels this long after power-up
    localparam real INPUTS_VALID_NS = 10.0;
    // Move an input this long after a falling clock edge, well away from both edges
    localparam real INPUT_OFFSET_NS = 97.0;
    localparam int REPORT_LIMIT = 5;

    logic clk = 1'b0;
    logic en [CASES];
    logic ready [CASES];
    logic [1:0] dt [CASES];
    logic [4:0] outputs [CASES];

    // Name each case, without an array literal that Icarus 12 cannot elaborate
    function automatic string case_name(int index);
        case (index)
            RAMP:       return "EN high from time zero, READY rising";
            ENABLE_LOW: return "EN low with READY high";
            default:    return "EN and READY low";
        endcase
    endfunction

    bit checking [CASES];
    bit running [CASES];
    int unknowns = 0;
    int checks = 0;
    int held_unknowns [CASES];
    int held_checks [CASES];
    int run_unknowns [CASES];
    int run_checks [CASES];
    int reports [CASES];
    int p1n_edges [CASES];
    bit preset_seen [CASES];
    bit settle_seen [CASES];

    always #(HALF_CLOCK_NS) clk = !clk;

    // One generator for each case, every register unknown at time zero
    for (genvar index = 0; index < CASES; index++) begin : cases
        phase_gen dut (
            .clk(clk), .en(en[index]), .ready(ready[index]), .dt(dt[index]),
            .p1n(outputs[index][0]), .p2(outputs[index][1]), .po1n(outputs[index][2]),
            .settlen(outputs[index][3]), .presetn(outputs[index][4])
        );
    end

    // Count unknown outputs of one case
    // The outputs are copied first, because Icarus finds every bit unknown when
    // $isunknown takes a variable bit of an array word.
    task automatic check(input int index);
        logic [4:0] value;
        int count;
        value = outputs[index];
        count = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(value[bit_index])) count++;
        unknowns += count;
        checks += 5;
        if (running[index]) begin
            run_unknowns[index] += count;
            run_checks[index] += 5;
        end else begin
            held_unknowns[index] += count;
            held_checks[index] += 5;
        end
        if (count != 0 && reports[index] < REPORT_LIMIT) begin
            reports[index]++;
            $display("reset_tb: %0d unknown outputs (%b) in case %0d at %0.1f ns",
                     count, value, index, $realtime);
        end
    endtask

    // Sample every case in the middle of each clock period
    always @(negedge clk)
        for (int index = 0; index < CASES; index++)
            if (checking[index]) check(index);

    // Record what each case does after release
    for (genvar index = 0; index < CASES; index++) begin : activity
        always @(outputs[index][0]) if (running[index]) p1n_edges[index]++;
        always @(posedge outputs[index][4]) if (running[index]) preset_seen[index] = 1'b1;
        always @(posedge outputs[index][3]) if (running[index]) settle_seen[index] = 1'b1;
    end

    // Wait whole clocks, then move off the edge
    task automatic wait_clocks(input int count);
        repeat (count) @(negedge clk);
        #(INPUT_OFFSET_NS);
    endtask

    // Apply reset levels and check right away, before any clock edge
    task automatic assert_reset(input int index, input logic enable, input logic bias_ready);
        en[index] = enable;
        ready[index] = bias_ready;
        running[index] = 1'b0;
        $display("reset_tb: case %0d in reset at %0.1f ns", index, $realtime);
        #1;
        check(index);
        checking[index] = 1'b1;
    endtask

    // Release reset, READY ahead of EN when both are low
    task automatic release_reset(input int index);
        if (!en[index]) begin
            if (!ready[index]) begin
                ready[index] = 1'b1;
                wait_clocks(READY_LEAD_CLOCKS);
            end
            en[index] = 1'b1;
        end else begin
            ready[index] = 1'b1;
        end
        running[index] = 1'b1;
        $display("reset_tb: case %0d released at %0.1f ns", index, $realtime);
    endtask

    task automatic run_case(input int index, input logic enable, input logic bias_ready);
        #(INPUTS_VALID_NS);
        assert_reset(index, enable, bias_ready);
        wait_clocks(HOLD_CLOCKS);
        release_reset(index);
        wait_clocks(FIRST_RUN_CLOCKS);
        if (!preset_seen[index] || !settle_seen[index] || p1n_edges[index] < MIN_PH1_EDGES)
            $fatal(1, "reset_tb: case %0d never ran its start-up sequence (preset %b, settle %b, %0d PH1 edges)",
                   index, preset_seen[index], settle_seen[index], p1n_edges[index]);
        $display("reset_tb: case %0d ran through preset and settle, %0d PH1 edges", index, p1n_edges[index]);

        // Drop the same inputs again while running
        preset_seen[index] = 1'b0;
        assert_reset(index, enable, bias_ready);
        wait_clocks(HOLD_CLOCKS);
        release_reset(index);
        wait_clocks(SECOND_RUN_CLOCKS);
        if (!preset_seen[index])
            $fatal(1, "reset_tb: case %0d did not start again after its second reset", index);
    endtask

    initial begin
        // Strap EN high from time zero and leave the other pins unknown until they settle
        en[RAMP] = 1'b1;
        ready[RAMP] = 1'bx;
        dt[RAMP] = 2'd3;
        en[ENABLE_LOW] = 1'bx;
        ready[ENABLE_LOW] = 1'bx;
        dt[ENABLE_LOW] = 2'd0;
        en[BOTH_LOW] = 1'bx;
        ready[BOTH_LOW] = 1'bx;
        dt[BOTH_LOW] = 2'd1;

        for (int index = 0; index < CASES; index++)
            $display("reset_tb: case %0d, %s, DT %0d", index, case_name(index), dt[index]);

        fork
            run_case(RAMP, 1'b1, 1'b0);
            run_case(ENABLE_LOW, 1'b0, 1'b1);
            run_case(BOTH_LOW, 1'b0, 1'b0);
        join

        for (int index = 0; index < CASES; index++)
            $display("reset_tb: case %0d, %0d of %0d output checks unknown in reset, %0d of %0d after release",
                     index, held_unknowns[index], held_checks[index], run_unknowns[index], run_checks[index]);
        $display("unknowns = %0d", unknowns);
        $display("reset_tb: %0d output checks in all", checks);
        $finish;
    end

endmodule
