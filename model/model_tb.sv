// Front end model runs
`timescale 1ns / 1ps

module model_tb;

    localparam real HALF_PERIOD_NS = 195.3125;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic en;
    logic ready;
    logic [1:0] dt;
    logic p1n, p2, po1n, settlen, presetn;
    logic m_p1n, m_p2, m_po1n, m_settlen, m_presetn;
    real vin;
    real vout;

    string mode = "chop";
    string out_path = "model_out.txt";
    real frequency = 500.0;
    real amplitude = 0.5e-3;
    real offset = 0.0;
    real stop_ms = 4.05;
    real record_from_ms = 2.0;
    integer decimate = 1;
    real window_ms = 0.0;
    real window_every_ms = 0.0;
    integer dt_code = 3;
    integer fd;

    phase_gen logic_core (
        .clk(clk), .en(en), .ready(ready), .dt(dt),
        .p1n(p1n), .p2(p2), .po1n(po1n), .settlen(settlen), .presetn(presetn)
    );

    frontend_model analog (
        .clk(clk), .p1n(m_p1n), .p2(m_p2), .po1n(m_po1n), .settlen(m_settlen), .presetn(m_presetn),
        .vin(vin), .vout(vout)
    );

    // Chop with the phase generator, or hold phase 1 with SETTLE and PRESET off
    logic held = 1'b0;
    logic quiet = 1'b0;
    assign m_p1n     = held ? 1'b0 : p1n;
    assign m_p2      = held ? 1'b0 : p2;
    assign m_po1n    = held ? 1'b0 : po1n;
    assign m_settlen = held ? 1'b1 : settlen;
    assign m_presetn = held ? 1'b1 : presetn;

    always #(HALF_PERIOD_NS) clk = ~clk;

    // Drive the source on every edge, just before the model's step
    always @(posedge clk or negedge clk) begin
        real seconds;
        seconds = $realtime * 1e-9;
        vin = quiet ? 0.0 : offset + amplitude * $sin(2.0 * PI * frequency * seconds);
    end

    // Record the output, averaged over each group of steps
    real sum = 0.0;
    real sum_in = 0.0;
    integer count = 0;
    always @(posedge clk or negedge clk) begin
        #1;
        if ($realtime * 1e-6 >= record_from_ms && in_window($realtime * 1e-6 - record_from_ms)) begin
            sum = sum + vout;
            sum_in = sum_in + vin;
            count = count + 1;
            if (count == decimate) begin
                $fdisplay(fd, "%.9e %.9e %.9e", $realtime * 1e-9, sum_in / decimate, sum / decimate);
                sum = 0.0;
                sum_in = 0.0;
                count = 0;
            end
        end
    end

    // Record only a window of each interval, when asked
    function automatic logic in_window(real elapsed_ms);
        if (window_every_ms <= 0.0) return 1'b1;
        return elapsed_ms - window_every_ms * $floor(elapsed_ms / window_every_ms) < window_ms;
    endfunction

    initial begin
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("window_ms=%f", window_ms));
        void'($value$plusargs("window_every_ms=%f", window_every_ms));
        void'($value$plusargs("out=%s", out_path));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("stop_ms=%f", stop_ms));
        void'($value$plusargs("record_from_ms=%f", record_from_ms));
        void'($value$plusargs("decimate=%d", decimate));
        void'($value$plusargs("dt=%d", dt_code));
        if (mode != "chop" && mode != "held" && mode != "noise") begin
            $display("model_tb: error: unknown mode %s", mode);
            $fatal(1);
        end
        held = (mode == "held");
        quiet = (mode == "noise");
        fd = $fopen(out_path, "w");
        if (fd == 0) begin
            $display("model_tb: error: cannot write %s", out_path);
            $fatal(1);
        end
        $fdisplay(fd, "time vin vout");
        $display("model_tb: %s run to %0.3f ms, recording from %0.3f ms into %s", mode, stop_ms,
                 record_from_ms, out_path);

        // Leave reset as the bias block's READY rises
        dt = dt_code[1:0];
        en = 1'b1;
        ready = 1'b0;
        #(20 * HALF_PERIOD_NS);
        ready = 1'b1;

        #(stop_ms * 1e6 - 20 * HALF_PERIOD_NS);
        $fclose(fd);
        $display("model_tb: done");
        $finish;
    end

endmodule
